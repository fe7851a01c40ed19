magic
tech sky130A
magscale 1 2
timestamp 1766390400
use portil_thickpdummy  dummy_1 portil/leaf
timestamp 1766390400
transform 1 0 0 0 1 0
box 0 0 480 760
use portil_thickpunit  A_1 portil/leaf
timestamp 1766390400
transform 1 0 480 0 1 0
box 0 0 480 760
use portil_thickpunit  B_1
timestamp 1766390400
transform 1 0 961 0 1 0
box 0 0 480 760
use portil_thickpunit  B_2
timestamp 1766390400
transform 1 0 1441 0 1 0
box 0 0 480 760
use portil_thickpunit  A_2
timestamp 1766390400
transform 1 0 1920 0 1 0
box 0 0 480 760
use portil_thickpdummy  dummy_2
timestamp 1766390400
transform 1 0 2400 0 1 0
box 0 0 480 760
<< end >>
