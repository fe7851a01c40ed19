* -----------------------------------------------------------------------------
* loop.sp : loop gain of each replica loop, broken at its bulk
* -----------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"
.param iref  = @IREF@
.param vssbb = @VSSBB@
.param sp0   = @SP0@ sp1 = @SP1@ sn0 = @SN0@ sn1 = @SN1@

* ideal bench sources
.include "@SOURCES@"
ven     en      0  {vdd}

* The parts of portil_loops, wired as there, with each amplifier output
* reaching its bulk through a probe. A test current into the bulk gives
* the loop gain as minus the amplifier's share of it over the bulk
* network's, which holds while the amplifier's output impedance is far
* above the bulk network's.
xi      vbulkp vbulkn vdd vss vref dp dn dpref dnref a1 y1 vpwr1 a4 y4 vpwr4
+ portil_island
xp      outp vbulkp dp dpref ibp sp0 sp1 vref vdd vss vddbb portil_loop_p
xn      outn vbulkn dn dnref ibn sn0 sn1 vref vdd vss vddbb vssbb portil_loop_n
xh      en vbulkp vbulkn vdd vss vddbb vssbb vref dpref dnref portil_hold
vprobep outp    vbulkp 0
vproben outn    vbulkn 0
itestp  0       vbulkp dc 0 ac 1
itestn  0       vbulkn dc 0 ac 0

.control
set noaskquit
set numdgt = 10
set wr_singlescale
set wr_vecnames
op
ac dec 20 1m 100meg
let gain = -i(vprobep) / (i(vprobep) + 1)
wrdata @OUTPUT@_p.txt gain
alter @itestp[acmag] = 0
alter @itestn[acmag] = 1
ac dec 20 1m 100meg
let gain = -i(vproben) / (i(vproben) + 1)
wrdata @OUTPUT@_n.txt gain
quit
.endc
.end
