* -----------------------------------------------------------------------------
* voltage.sp : P loop gain by voltage injection at its bulk
* -----------------------------------------------------------------------------

.include "@HEADER@"
.include "@NETLIST@"
.param iref = @IREF@

* Ideal bench sources as in the loops bench.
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

* The loop bench's harness with a test voltage in series between the P
* amplifier's output and its bulk. Its return ratio and the loop bench's
* combine into the loop gain without either one's approximation.
xi      vbulkp vbulkn vdd vss vref dp dn a1 y1 vpwr1 a4 y4 vpwr4 portil_island
xp      outp vbulkp dp ibp vref vdd vss vddbb portil_loop_p
xn      outn vbulkn dn ibn vref vdd vss vddbb vssbb portil_loop_n
xh      en vbulkp vbulkn vdd vss vddbb vssbb portil_hold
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
