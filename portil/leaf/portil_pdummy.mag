magic
tech sky130A
magscale 1 2
timestamp 1766390400
<< nwell >>
rect 0 0 240 510
<< pdiff >>
rect 51 90 105 290
rect 135 90 189 290
<< pmoshvt >>
rect 105 90 135 290
<< pdiffc >>
rect 59 102 93 136
rect 59 170 93 204
rect 59 238 93 272
rect 147 102 181 136
rect 147 170 181 204
rect 147 238 181 272
<< poly >>
rect 105 64 135 90
rect 105 290 135 403
rect 93 403 147 469
<< polycont >>
rect 103 419 137 453
<< locali >>
rect 59 86 93 403
rect 147 86 181 403
rect 59 403 181 469
<< viali >>
rect 103 419 137 453
<< metal1 >>
rect 28 406 212 466
<< properties >>
string FIXED_BBOX 0 0 240 510
<< end >>
