* -----------------------------------------------------------------------------
* portil_loop_n.spice : N loop amplifier and bulk capacitor
* -----------------------------------------------------------------------------

* AMP is the amplifier output and BULK the bulk network. portil_loops joins
* them; the loop bench breaks the loop between them. REF is the drain of the
* island's off reference array on the same bulk.
.subckt portil_loop_n AMP BULK DN REF IB S0 S1 VREF VDD VSS VDDBB VSSBB

* amplifier
XA      AMP DN REF ZERO IB S0 S1 VREF VDD VSS VDDBB VSSBB portil_an

* bulk capacitor, 27 x 27 um, top plate on the bulk. Half the P loop's,
* because the N replica's body effect falls as VBULKN goes more negative
* and the N loop needs the gain at 0.88 V.
XC1     BULK ZERO sky130_fd_pr__cap_mim_m3_1 w=27 l=27
.ends portil_loop_n
