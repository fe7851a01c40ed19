* -----------------------------------------------------------------------------
* portil_loop_p.spice : P loop amplifier, reference array and capacitor
* -----------------------------------------------------------------------------

* AMP is the amplifier output and BULK the bulk network. portil_loops joins
* them; the loop bench breaks the loop between them.
.subckt portil_loop_p AMP BULK DP IB VREF VDD VSS VDDBB

* reference array, off, on the bulk of the replica
XR      REF VDD VDD BULK portil_prep

* amplifier
XA      AMP DP REF ZERO IB VREF VSS VDDBB portil_ap

* bulk capacitor, 2 x 27 x 27 um, top plate on the bulk
XC1     BULK ZERO sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC2     BULK ZERO sky130_fd_pr__cap_mim_m3_1 w=27 l=27
.ends portil_loop_p
