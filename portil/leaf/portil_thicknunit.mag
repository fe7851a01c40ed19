magic
tech sky130A
magscale 1 2
timestamp 1766390400
<< mvndiff >>
rect 62 124 120 324
rect 520 124 578 324
<< mvnmos >>
rect 120 124 520 324
<< mvndiffc >>
rect 74 136 108 312
rect 532 136 566 312
<< poly >>
rect 120 98 520 124
rect 120 324 520 350
rect 287 350 353 543
<< polycont >>
rect 303 493 337 527
<< locali >>
rect 74 14 108 328
rect 532 120 566 423
rect 295 477 345 543
<< viali >>
rect 74 27 108 61
rect 532 373 566 407
rect 303 493 337 527
<< metal1 >>
rect 0 14 640 74
rect 14 360 626 420
rect 14 480 626 540
<< properties >>
string FIXED_BBOX 0 0 640 560
<< end >>
