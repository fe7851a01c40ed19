magic
tech sky130A
magscale 1 2
timestamp 1766390400
<< checkpaint >>
rect -100 -100 2980 860
<< metal1 >>
rect 0 700 2880 760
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
transform 1 0 960 0 1 0
box 0 0 480 760
use portil_thickpunit  B_2
timestamp 1766390400
transform 1 0 1440 0 1 0
box 0 0 480 760
use portil_thickpunit  A_2
timestamp 1766390400
transform 1 0 1920 0 1 0
box 0 0 480 760
use portil_thickpdummy  dummy_2
timestamp 1766390400
transform 1 0 2400 0 1 0
box 0 0 480 760
<< labels >>
rlabel metal1 s 0 700 2880 760 0 S
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 2880 760
<< end >>
