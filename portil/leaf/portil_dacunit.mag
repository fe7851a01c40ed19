magic
tech sky130A
magscale 1 2
timestamp 1766390400
<< ndiff >>
rect 62 124 120 224
rect 520 124 578 224
<< nmos >>
rect 120 124 520 224
<< ndiffc >>
rect 74 157 108 191
rect 532 157 566 191
<< poly >>
rect 120 98 520 124
rect 120 224 520 250
rect 287 250 353 443
<< polycont >>
rect 303 393 337 427
<< locali >>
rect 74 14 108 207
rect 532 141 566 323
rect 295 377 345 443
<< viali >>
rect 74 27 108 61
rect 532 273 566 307
rect 303 393 337 427
<< metal1 >>
rect 0 14 640 74
rect 14 260 626 320
rect 14 380 626 440
<< properties >>
string FIXED_BBOX 0 0 640 460
<< end >>
