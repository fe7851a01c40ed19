* -----------------------------------------------------------------------------
* portil_nrep.spice : N replica array, 64 units and 8 dummies
* -----------------------------------------------------------------------------

* one row, a dummy at each end
.subckt portil_nrep_row D G S B
XD0   B B B B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XU1   D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XU2   D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XU3   D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XU4   D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XU5   D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XU6   D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XU7   D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XU8   D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XU9   D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XU10  D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XU11  D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XU12  D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XU13  D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XU14  D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XU15  D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XU16  D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XD17  B B B B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

.subckt portil_nrep D G S B
XR0 D G S B portil_nrep_row
XR1 D G S B portil_nrep_row
XR2 D G S B portil_nrep_row
XR3 D G S B portil_nrep_row
.ends
