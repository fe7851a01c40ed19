* -----------------------------------------------------------------------------
* rc_step.sp : first-order step response for the settle time test
* -----------------------------------------------------------------------------

* rc_step.txt is written by this deck, run in this folder as
* ngspice -b rc_step.sp. wrdata puts the vector names on the first line and
* can add no comment, so the output cannot name its generator itself.

vin  in   0    dc 0 pulse(0 1 0 1n 1n 1 2)
r1   in   out  1meg
c1   out  0    1p

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt = 10
tran 10n 8u 0 10n
wrdata rc_step.txt out
quit
.endc
.end
