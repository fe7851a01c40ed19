* -----------------------------------------------------------------------------
* startup.sp : generator power-up from every node at 0 V
* -----------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"
.param iin   = @IIN@
.param vssbb = @VSSBB@
.param rise  = @RISE@
.param d0 = @D0@ d1 = @D1@ d2 = @D2@ d3 = @D3@ d4 = @D4@
.param sp0 = @SP0@ sp1 = @SP1@ sn0 = @SN0@ sn1 = @SN1@

* supplies, reference, load cell inputs, code and IIN, all ramped from
* 0 V together over RISE
vdd     vdd     0  pwl(0 0 {rise} {vdd})
vss     vss     0  0
vddbb   vddbb   0  pwl(0 0 {rise} {vddbb})
vssbb   vssbb   0  pwl(0 0 {rise} {vssbb})
vref    vref    0  pwl(0 0 {rise} {vdd/2})
va1     a1      0  pwl(0 0 {rise} {vdd/2})
va4     a4      0  pwl(0 0 {rise} {vdd/2})
vpwr1   vdd     vpwr1  0
vpwr4   vdd     vpwr4  0
iin     0       iin  pwl(0 0 {rise} {iin}@REMOVAL@)
vd0     d0      0  pwl(0 0 {rise} {d0})
vd1     d1      0  pwl(0 0 {rise} {d1})
vd2     d2      0  pwl(0 0 {rise} {d2})
vd3     d3      0  pwl(0 0 {rise} {d3})
vd4     d4      0  pwl(0 0 {rise} {d4})
vsp0    sp0     0  pwl(0 0 {rise} {sp0})
vsp1    sp1     0  pwl(0 0 {rise} {sp1})
vsn0    sn0     0  pwl(0 0 {rise} {sn0})
vsn1    sn1     0  pwl(0 0 {rise} {sn1})

xabbg vbulkp vbulkn vdd vss vddbb vssbb vref iin d0 d1 d2 d3 d4 sp0 sp1 sn0 sn1
+ a1 y1 vpwr1 a4 y4 vpwr4 portil_abbg

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt = 10
save @SAVE@
tran @STEP@ @FINISH@ 0 @MAXSTEP@ uic
let iref = (@REFERENCE@) / 64
let ibp    = v(xabbg.ibp)
let ibn    = v(xabbg.ibn)
let en     = v(xabbg.en)
let ap_vcn = v(xabbg.xl.xp.xa.vcn)
let ap_vcp = v(xabbg.xl.xp.xa.vcp)
let ap_rg  = v(xabbg.xl.xp.xa.rg)
let ap_g   = v(xabbg.xl.xp.xa.g)
let an_vcn = v(xabbg.xl.xn.xa.vcn)
let an_vcp = v(xabbg.xl.xn.xa.vcp)
let an_rg  = v(xabbg.xl.xn.xa.rg)
let an_g   = v(xabbg.xl.xn.xa.g)
wrdata @OUTPUT@ vdd vbulkp vbulkn en iref ibp ibn ap_vcn ap_vcp ap_rg ap_g an_vcn an_vcp an_rg an_g
set filetype = ascii
write @RAW@
quit
.endc
.end
