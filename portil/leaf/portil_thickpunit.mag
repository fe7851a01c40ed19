magic
tech sky130A
magscale 1 2
timestamp 1766390400
<< nwell >>
rect 0 0 480 760
<< mvpdiff >>
rect 82 124 140 524
rect 340 124 398 524
<< mvpmos >>
rect 140 124 340 524
<< mvpdiffc >>
rect 94 136 128 512
rect 352 136 386 512
<< poly >>
rect 140 98 340 124
rect 140 524 340 550
rect 207 550 273 743
<< polycont >>
rect 223 693 257 727
<< locali >>
rect 94 14 128 528
rect 352 120 386 623
rect 215 677 265 743
<< viali >>
rect 94 27 128 61
rect 352 573 386 607
rect 223 693 257 727
<< metal1 >>
rect 0 14 480 74
rect 14 560 466 620
rect 14 680 466 740
<< properties >>
string FIXED_BBOX 0 0 480 760
<< end >>
