* -----------------------------------------------------------------------------
* step.sp : both replica loops closed, feed step and recovery
* -----------------------------------------------------------------------------

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
@NETLIST@
.param supply = @SUPPLY@
.param iref   = @IREF@
.param units  = 64
.param cbulk  = @CBULK@
.param gcg    = @GCG@
.param gm     = @GM@
.param rzero  = @RZERO@
.param width  = @WIDTH@
.temp @TEMPERATURE@
.option gmin=1e-15 reltol=1e-5 vntol=1e-8

* The default tolerance of 1e-3 leaves the bulks about 1 mV off their
* operating point, which is wider than the 1% band of a 20 mV step.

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

* The holds set both operating points and are opened for the transient,
* because a hold that stays connected would answer the step itself. Their
* gain is set to zero as well, which keeps the open nodes quiet and the
* transient about 20 times shorter.
.nodeset v(vbulkp)=@VBULKP@ v(vbulkn)=@VBULKN@ v(dp)=@HALF@ v(dn)=@HALF@
eholdp  holdp   0       dp      vref  1e6
rholdp  holdp   startp  1
vstartp startp  vbulkp  {supply}
eholdn  holdn   0       dn      vref  1e6
rholdn  holdn   startn  1
vstartn startn  vbulkn  0

* form
@FORM@

* loops
gloopp  0       vbulkp  @ERRORP@  {gm}
rzerop  vbulkp  zerop   {rzero}
ccompp  zerop   0       {cbulk}
gloopn  0       vbulkn  @ERRORN@  {gm}
rzeron  vbulkn  zeron   {rzero}
ccompn  zeron   0       {cbulk}

* Both feeds step up by 10% at once, which moves each bulk by about 20 mV.
* The added sources are zero at the first operating point and are set to
* the step for the second, which gives the final values.
istepp  dp      0       pulse(0 {0.1*units*iref} 0 {width} {width} 1 2)
istepn  0       dn      pulse(0 {0.1*units*iref} 0 {width} {width} 1 2)
ifinalp dp      0       dc 0
ifinaln 0       dn      dc 0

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
alter rholdp = 1e25
alter rholdn = 1e25
alter eholdp gain = 0
alter eholdn gain = 0
tran @TSTEP@ @STOP@ 0 @TMAX@
wrdata @OUTPUT@_step.txt vbulkp vbulkn
alter rholdp = 1
alter rholdn = 1
alter eholdp gain = 1e6
alter eholdn gain = 1e6
alter ifinalp dc = @STEP@
alter ifinaln dc = @STEP@
op
echo "vbulkp vbulkn" > @OUTPUT@_final.txt
echo "$&v(vbulkp) $&v(vbulkn)" >> @OUTPUT@_final.txt
quit
.endc
.end
