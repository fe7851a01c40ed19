* -----------------------------------------------------------------------------
* bias.sp : island load cells with both bulks at IREF
* -----------------------------------------------------------------------------

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
@NETLIST@
.param supply = @SUPPLY@
.temp @TEMPERATURE@
.option gmin=1e-15

* supplies
vdd     vdd     0  {supply}
vss     vss     0  0
vref    vref    0  {supply/2}

* replica drains at VREF
vdp     dp      0  {supply/2}
vdn     dn      0  {supply/2}

* load cells, Y4 free
va1     a1      0  {supply/2}
va4     a4      0  {supply/2}
vy1     y1      0  {supply/2}
vpwr1   vpwr1   0  {supply}
vpwr4   vpwr4   0  {supply}

* bulks from the sweeps
vbulkp  vbulkp  0  @VBULKP@
vbulkn  vbulkn  0  @VBULKN@

* the island's reference drains sit at VREF, where their loops hold them
xisland vbulkp vbulkn vdd vss vref dp dn vref vref a1 y1 vpwr1 a4 y4 vpwr4
+ portil_island

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt = 10
op

* The kit's BSIM4 instance reports id as the channel current alone. The
* junction on the VPWR1 side is ibd or ibs, by the netlist's terminal order.
let ndrain = -i(vdn) / 64
let pdrain = i(vdp) / 64
let supply1 = -i(vpwr1)
let channel1 = abs(@@PROBE@[id])
let junction1 = @@PROBE@[@JUNCTION@]
let supply4 = -i(vpwr4)
let output4 = v(y4)
setscale vbulkn
wrdata @OUTPUT@_bias.txt vbulkp ndrain pdrain supply1 channel1 junction1 supply4 output4
quit
.endc
.end
