* -----------------------------------------------------------------------------
* reference.sp : DAC reference node of the mirror array
* -----------------------------------------------------------------------------

.lib "@LIBRARY@" @PROCESS@
@INCLUDES@
.option gmin=1e-15
.temp @TEMPERATURE@

* the 16 reference units as the diode, every weight's drain held at 0.4 V
xarray g out out out out out g 0 0 portil_dac_mirror
vout   out 0 0.4
iin    0 g dc @IIN@ ac 1

.control
set noaskquit
op
set gate = "$&v(g)"
ac dec 50 0.01 1e8
let impedance = mag(v(g))
meas ac low find impedance at=0.01
let corner = low * 0.70711
meas ac pole when impedance=$&corner
let tau = 1 / (2 * 3.14159265 * pole)
echo "gate low pole tau" > @OUTPUT@
echo "$gate $&low $&pole $&tau" >> @OUTPUT@
quit
.endc
.end
