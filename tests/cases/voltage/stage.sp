* stage.sp : two levels, a thick pair and bench sources
.include "cells.spice"
.param vdd = 3.3
vdd     vdd  0  {vdd}
XSTAGE  out in
+ b stage
xpair   d1 d2 in1 in2 tail vdd pair_p ; thick pair
r1      out  0  1k

.control
* a line the check must not read
x1 a b missing_cell
.endc
.end
x2 a b missing_cell
