* -----------------------------------------------------------------------------
* portil_input_pair.spice : amplifier input pair, thick oxide, ABBA
* -----------------------------------------------------------------------------

* XI1 and XI2 of portil_ap and portil_an, each W 4 um as two units of W 2 um.
* The end dummies have drain, gate and source on TAIL.
.subckt portil_input_pair D1 REF D2 IN TAIL VDDBB

* reference side
XA1   D1 REF TAIL VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XA2   D1 REF TAIL VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1

* input side
XB1   D2 IN TAIL VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XB2   D2 IN TAIL VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1

* dummies
XF1   TAIL TAIL TAIL VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XF2   TAIL TAIL TAIL VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
.ends portil_input_pair
