* -----------------------------------------------------------------------------
* unknown.spice : a kit cell used without its definition
* -----------------------------------------------------------------------------

.subckt load A Y VPWR VGND
X1 A VGND VGND VPWR VPWR Y sky130_fd_sc_hd__inv_1
.ends

xload a y vdd 0 load
