* -----------------------------------------------------------------------------
* voltage.sp : P loop gain by voltage injection at its bulk
* -----------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"
.param iref  = @IREF@
.param vssbb = @VSSBB@
.param sp0   = @SP0@ sp1 = @SP1@ sn0 = @SN0@ sn1 = @SN1@

* ideal bench sources
.include "@SOURCES@"
ven     en      0  {vdd}

* The loop bench's harness with a test voltage in series between the P
* amplifier's output and its bulk. Its return ratio and the loop bench's
* combine into the loop gain without either one's approximation.
xi      vbulkp vbulkn vdd vss vref dp dn dpref dnref a1 y1 vpwr1 a4 y4 vpwr4
+ portil_island
xp      outp vbulkp dp dpref ibp sp0 sp1 vref vdd vss vddbb portil_loop_p
xn      outn vbulkn dn dnref ibn sn0 sn1 vref vdd vss vddbb vssbb portil_loop_n
xh      en vbulkp vbulkn vdd vss vddbb vssbb vref dpref dnref portil_hold
vtestp  outp    vbulkp dc 0 ac 1
vproben outn    vbulkn 0

.control
set noaskquit
set numdgt = 10
set wr_singlescale
set wr_vecnames
op
ac dec 20 1m 100meg
let gain = -v(outp) / v(vbulkp)
wrdata @OUTPUT@_p.txt gain
quit
.endc
.end
