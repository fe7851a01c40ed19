* -----------------------------------------------------------------------------
* portil_dac_mirror.spice : DAC mirror array, 47 units and 34 dummies
* -----------------------------------------------------------------------------

* REF is the reference drain of 16 units; I1 to I16 the weights' drains.
* Every dummy has drain, gate and source on S.
.subckt portil_dac_mirror REF I1 I2 I4 I8 I16 G S B

* reference, 16 units
XR1    REF G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XR2    REF G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XR3    REF G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XR4    REF G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XR5    REF G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XR6    REF G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XR7    REF G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XR8    REF G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XR9    REF G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XR10   REF G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XR11   REF G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XR12   REF G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XR13   REF G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XR14   REF G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XR15   REF G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XR16   REF G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2

* weight 1
XA1    I1 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2

* weight 2
XB1    I2 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XB2    I2 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2

* weight 4
XC1    I4 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XC2    I4 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XC3    I4 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XC4    I4 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2

* weight 8
XD1    I8 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XD2    I8 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XD3    I8 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XD4    I8 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XD5    I8 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XD6    I8 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XD7    I8 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XD8    I8 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2

* weight 16
XE1    I16 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XE2    I16 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XE3    I16 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XE4    I16 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XE5    I16 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XE6    I16 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XE7    I16 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XE8    I16 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XE9    I16 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XE10   I16 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XE11   I16 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XE12   I16 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XE13   I16 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XE14   I16 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XE15   I16 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XE16   I16 G S B sky130_fd_pr__nfet_01v8 w=0.5 l=2

* dummies: the border of the 7 x 7 grid and its two spare slots
XF1    S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF2    S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF3    S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF4    S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF5    S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF6    S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF7    S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF8    S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF9    S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF10   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF11   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF12   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF13   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF14   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF15   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF16   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF17   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF18   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF19   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF20   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF21   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF22   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF23   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF24   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF25   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF26   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF27   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF28   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF29   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF30   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF31   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF32   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF33   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
XF34   S S S B sky130_fd_pr__nfet_01v8 w=0.5 l=2
.ends portil_dac_mirror
