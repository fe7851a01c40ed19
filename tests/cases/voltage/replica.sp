* replica.sp : thin N replica unit at ff 110 C 0.88 V, low end of IREF
.include "cells.spice"
.param vdd = 0.88
vdd     vdd  0  {vdd}
vb      b    0  -1.85
id      vdd  d  2.6n
xrep    d d gnd b unit_n

.control
set filetype=ascii
op
write ff110.raw
.endc
.end
