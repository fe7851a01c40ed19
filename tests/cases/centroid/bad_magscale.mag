magic
tech sky130A
magscale 1
timestamp 1766390400
use portil_thickpunit  A_1 portil/leaf
timestamp 1766390400
transform 1 0 0 0 1 0
box 0 0 480 760
<< end >>
