* -----------------------------------------------------------------------------
* loops.sp : both replica loops at their operating point
* -----------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"
.param iref  = @IREF@
.param vssbb = @VSSBB@
.param sp0   = @SP0@ sp1 = @SP1@ sn0 = @SN0@ sn1 = @SN1@

* ideal bench sources
.include "@SOURCES@"
ven     en      0  {vdd}

xloops vbulkp vbulkn vdd vss vddbb vssbb vref dp dn ibp ibn sp0 sp1 sn0 sn1 en
+ a1 y1 vpwr1 a4 y4 vpwr4 portil_loops

.control
set noaskquit
set numdgt = 10
op
let supply1  = i(vpwr1)
let supply4  = i(vpwr4)
let junction = @PROBE@[@JUNCTION@]
echo "y1 vref supply1 supply4 junction vdd vddbb vssbb vbulkp vbulkn dp dpref dn dnref" > @OUTPUT@
echo "$&v(y1) $&v(vref) $&supply1 $&supply4 $&junction $&i(vdd) $&i(vddbb) $&i(vssbb) $&v(vbulkp) $&v(vbulkn) $&v(dp) $&v(xloops.dpref) $&v(dn) $&v(xloops.dnref)" >> @OUTPUT@
set filetype = ascii
write @OUTPUT@.raw
quit
.endc
.end
