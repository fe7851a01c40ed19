* -----------------------------------------------------------------------------
* loops.sp : both replica loops at their operating point
* -----------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"
.param iref = @IREF@

* Ideal bench sources: the supplies, VREF, the load cells' inputs, the
* replica feeds of 64 x IREF and the amplifier bias of 16 x IREF each.
vdd     vdd     0  {vdd}
vss     vss     0  0
vddbb   vddbb   0  {vddbb}
vssbb   vssbb   0  @VSSBB@
vref    vref    0  {vdd/2}
ven     en      0  {vdd}
va1     a1      0  {vdd/2}
va4     a4      0  {vdd/2}
vpwr1   vdd     vpwr1  0
vpwr4   vdd     vpwr4  0
idp     dp      0  {64*iref}
idn     0       dn {64*iref}
ibp     ibp     0  {16*iref}
ibn     ibn     0  {16*iref}

xloops vbulkp vbulkn vdd vss vddbb vssbb vref dp dn ibp ibn en a1 y1 vpwr1 a4 y4 vpwr4
+ portil_loops

.control
set noaskquit
set numdgt = 10
op
let supply1  = i(vpwr1)
let supply4  = i(vpwr4)
let junction = @PROBE@[@JUNCTION@]
echo "y1 vref supply1 supply4 junction vdd vddbb vssbb vbulkp vbulkn dp dpref dn dnref" > @OUTPUT@
echo "$&v(y1) $&v(vref) $&supply1 $&supply4 $&junction $&i(vdd) $&i(vddbb) $&i(vssbb) $&v(vbulkp) $&v(vbulkn) $&v(dp) $&v(xloops.xp.ref) $&v(dn) $&v(xloops.xn.ref)" >> @OUTPUT@
quit
.endc
.end
