magic
tech sky130A
magscale 1 2
timestamp 1766390400
use portil_thickpunit  M_1 portil/leaf
timestamp 1766390400
transform -1 0 960 0 1 0
box 0 0 480 760
use portil_thickpunit  R_1
timestamp 1766390400
transform 0 1 960 -1 0 480
box 0 0 480 760
use portil_thickpunit  S_1
timestamp 1766390400
transform 1 0 0 0 -1 1600
box 0 14 480 760
<< end >>
