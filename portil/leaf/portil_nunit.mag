magic
tech sky130A
magscale 1 2
timestamp 1766390400
<< ndiff >>
rect 51 90 105 220
rect 135 90 189 220
<< nmos >>
rect 105 90 135 220
<< ndiffc >>
rect 59 102 93 136
rect 59 170 93 204
rect 147 102 181 136
rect 147 170 181 204
<< poly >>
rect 105 64 135 90
rect 105 220 135 333
rect 93 333 147 399
<< polycont >>
rect 103 349 137 383
<< locali >>
rect 59 27 93 220
rect 147 86 181 295
rect 103 333 137 399
<< viali >>
rect 59 27 93 61
rect 147 261 181 295
rect 103 349 137 383
<< metal1 >>
rect 0 14 240 74
rect 0 248 240 308
rect 0 336 240 396
<< properties >>
string FIXED_BBOX 0 0 240 440
<< end >>
