* -----------------------------------------------------------------------------
* transient.sp : feed step or hold release of both loops
* -----------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"
.param iref   = @IREF@
.param vssbb  = @VSSBB@
.param sp0   = @SP0@ sp1 = @SP1@ sn0 = @SN0@ sn1 = @SN1@
.option reltol=3e-4 vntol=1e-8

* The default tolerance leaves the bulks about 1 mV off their operating
* point, which is wider than the 1% band of a 20 mV step. At reltol 1e-4
* or below the operating point of the loops with their comparators no
* longer converges and ngspice falls back to a transient that ends on a
* false state with both bulks forward biased.

* ideal bench sources
.include "@SOURCES@"

* A step mode raises both feeds by 10% at once with EN high. A release
* mode holds both bulks at zero bias and takes EN high at the edge.
@MODE@

* parts of portil_loops with a probe on each amplifier output
xi      vbulkp vbulkn vdd vss vref dp dn dpref dnref a1 y1 vpwr1 a4 y4 vpwr4
+ portil_island
xp      outp vbulkp dp dpref ibp sp0 sp1 vref vdd vss vddbb portil_loop_p
xn      outn vbulkn dn dnref ibn sn0 sn1 vref vdd vss vddbb vssbb portil_loop_n
xh      en vbulkp vbulkn vdd vss vddbb vssbb vref dpref dnref portil_hold
vprobep outp    vbulkp 0
vproben outn    vbulkn 0

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt = 10
tran @STEP@ @FINISH@ 0 @MAXSTEP@
let ip = i(vprobep)
let in = i(vproben)
wrdata @OUTPUT@_tran.txt vbulkp vbulkn
wrdata @OUTPUT@_current.txt ip in
wrdata @OUTPUT@_drain.txt dp dn dpref dnref vref
set filetype = ascii
write @OUTPUT@.raw
@FINAL@
op
echo "vbulkp vbulkn" > @OUTPUT@_final.txt
echo "$&v(vbulkp) $&v(vbulkn)" >> @OUTPUT@_final.txt
quit
.endc
.end
