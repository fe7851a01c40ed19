* -----------------------------------------------------------------------------
* ac.sp : bulk to error transfer of one replica loop
* -----------------------------------------------------------------------------

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
@NETLIST@
.param supply = @SUPPLY@
.param iref   = @IREF@
.param units  = 64
.param cbulk  = @CBULK@
.param gcg    = @GCG@
.temp @TEMPERATURE@
.option gmin=1e-15

* supplies
vdd     vdd     0  {supply}
vss     vss     0  0
vref    vref    0  {supply/2}

* load cells, Y4 free
va1     a1      0  {supply/2}
va4     a4      0  {supply/2}
vy1     y1      0  {supply/2}
vpwr1   vpwr1   0  {supply}
vpwr4   vpwr4   0  {supply}

* replica feeds
ifeedp  dp      0  {units*iref}
ifeedn  0       dn {units*iref}

* Each hold servoes its drain to VREF for the operating point. The RC on
* its output and the inductor make it inert at every analysis frequency.
eholdp  holdp   0       dp      vref  1e6
rholdp  holdp   heldp   1k
choldp  heldp   0       1e6
lholdp  heldp   startp  1e18
vstartp startp  vbulkp  {supply}
eholdn  holdn   0       dn      vref  1e6
rholdn  holdn   heldn   1k
choldn  heldn   0       1e6
lholdn  heldn   startn  1e18
vstartn startn  vbulkn  0

* form
@FORM@

* compensation of the other bulk
cother  @OTHER@ 0  {cbulk}

* drive of this bulk
vac     drive   0       dc 0 ac 1
vprobe  drive   driven  0
cdrive  driven  @BULK@  1

* the island's reference drains sit at VREF, where their loops hold them
xisland vbulkp vbulkn vdd vss vref dp dn vref vref a1 y1 vpwr1 a4 y4 vpwr4
+ portil_island

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt = 10
op
@CANCEL@
echo "vbulkp vbulkn" > @OUTPUT@_final.txt
echo "$&v(vbulkp) $&v(vbulkn)" >> @OUTPUT@_final.txt
ac dec 20 0.01 10meg
let transfer = (@ERROR@) / v(@BULK@)
let admittance = i(vprobe) / v(@BULK@)
wrdata @OUTPUT@_ac.txt transfer admittance
quit
.endc
.end
