* -----------------------------------------------------------------------------
* cells.spice : cells of the voltage check cases
* -----------------------------------------------------------------------------

* thin N replica unit with its dummy
.subckt unit_n D G S B
XU1 D G S B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XD1 B B B B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends unit_n

* two units in series
.subckt stage OUT IN B
XA OUT IN MID B unit_n
XB MID IN 0 B unit_n
.ends

* thick P pair with its tail capacitor and a resistor
.subckt pair_p D1 D2 IN1 IN2 TAIL BODY
XI1 D1 IN1 TAIL BODY
+ sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
XI2 D2 IN2 TAIL BODY sky130_fd_pr__pfet_g5v0d10v5 w = 4 l = 1 ; spaced parameters
XC1 TAIL GND sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XR1 D1 D2 BODY sky130_fd_pr__res_high_po_0p35 l=5 $ two ends and body
.ends pair_p
