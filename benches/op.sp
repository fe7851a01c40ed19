* -----------------------------------------------------------------------------
* op.sp : generator operating point from IIN and the code
* -----------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"
.param iin   = @IIN@
.param vssbb = @VSSBB@
.param d0 = @D0@ d1 = @D1@ d2 = @D2@ d3 = @D3@ d4 = @D4@
.param sp0 = @SP0@ sp1 = @SP1@ sn0 = @SN0@ sn1 = @SN1@

* supplies, reference and load cell inputs
vdd     vdd     0  {vdd}
vss     vss     0  0
vddbb   vddbb   0  {vddbb}
vssbb   vssbb   0  {vssbb}
vref    vref    0  {vdd/2}
va1     a1      0  {vdd/2}
va4     a4      0  {vdd/2}
vpwr1   vdd     vpwr1  0
vpwr4   vdd     vpwr4  0

* DAC input, code and bias selection
iin     0       iin  {iin}
vd0     d0      0  {d0}
vd1     d1      0  {d1}
vd2     d2      0  {d2}
vd3     d3      0  {d3}
vd4     d4      0  {d4}
vsp0    sp0     0  {sp0}
vsp1    sp1     0  {sp1}
vsn0    sn0     0  {sn0}
vsn1    sn1     0  {sn1}

xabbg vbulkp vbulkn vdd vss vddbb vssbb vref iin d0 d1 d2 d3 d4 sp0 sp1 sn0 sn1
+ a1 y1 vpwr1 a4 y4 vpwr4 portil_abbg

* First guess from the loops on ideal feeds and the chain alone at this
* corner, and then from the whole generator with its enable held high.
* Without it the .op falls back to a pseudo-transient at some cold points
* and ends in a false state, with the DAC's servo off, a bulk forward
* biased or the bulks still held.
.include "@SEED@"
@FORCE@

.control
set noaskquit
set numdgt = 10
op
let supply1 = i(vpwr1)
let supply4 = i(vpwr4)
let dpfeed  = @DPFEED@
let dnfeed  = @DNFEED@
echo "@COLUMNS@" > @OUTPUT@
echo "$&v(y1) $&v(vref) $&supply1 $&supply4 $&i(vdd) $&i(vddbb) $&i(vssbb) $&i(vref) $&v(vbulkp) $&v(vbulkn) $&dpfeed $&dnfeed $&v(xabbg.iout) $&v(iin) $&v(xabbg.dp) $&v(xabbg.dn) $&v(xabbg.xc.bp) $&v(xabbg.xc.bn) $&v(xabbg.ibp) $&v(xabbg.ibn)" >> @OUTPUT@
set filetype = ascii
write @RAW@
quit
.endc
.end
