* -----------------------------------------------------------------------------
* step.sp : 1% step of IIN into the DAC reference node, tt 27 C
* -----------------------------------------------------------------------------

.lib "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "../../build/extracted/portil_dac_mirror.spice"
.option gmin=1e-15
.temp 27

* the reference deck's circuit, IIN stepped by 1% at 10 us
xarray g out out out out out g 0 0 portil_dac_mirror
vout   out 0 0.4
iin    0 g pulse(3.3n 3.333n 10u 1n 1n 1 2)

.control
set noaskquit
tran 10n 60u
meas tran before find v(g) at=9.9u
meas tran after find v(g) at=60u
let crossing = before + 0.632 * (after - before)
meas tran rise when v(g)=$&crossing cross=1
let constant = rise - 10u
echo "time constant $&constant"
quit
.endc
.end
