* calc.sp : one thin nfet at the top level
vd      d  0  1.0421
vg      g  0  4.1234
vs      s  0  -0.9876
vb      b  0  -1.4876
xm      d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.end
