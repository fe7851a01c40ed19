magic
tech sky130A
magscale 1 2
timestamp 1766390400
use portil_thickpunit  A_1 portil/leaf
timestamp 1766390400
box 0 0 480 760
<< end >>
