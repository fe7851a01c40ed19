* -----------------------------------------------------------------------------
* sweep.sp : island replica drain current against body bias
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

* load cells
va1     a1      0  {supply/2}
va4     a4      0  {supply/2}
vy1     y1      0  {supply/2}
vpwr1   vpwr1   0  {supply}
vpwr4   vpwr4   0  {supply}

* bulks at zero bias
vbulkp  vbulkp  0  {supply}
vbulkn  vbulkn  0  0

* the island's reference drains sit at VREF, where their loops hold them
xisland vbulkp vbulkn vdd vss vref dp dn vref vref a1 y1 vpwr1 a4 y4 vpwr4
+ portil_island

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt = 10

* N sweep
dc vbulkn @NSTART@ @NEND@ @STEP@
let drain = -i(vdn) / 64
let bulk = -i(vbulkn)
setscale vbulkn
wrdata @OUTPUT@_n.txt drain bulk

* P sweep
dc vbulkp @PSTART@ @PEND@ @STEP@
let drain = i(vdp) / 64
let bulk = -i(vbulkp)
setscale vbulkp
wrdata @OUTPUT@_p.txt drain bulk
quit
.endc
.end
