* -----------------------------------------------------------------------------
* portil_iref.spice : IREF copies for the replica feeds and amplifier bias
* -----------------------------------------------------------------------------

* IOUT is the DAC output, 64 x IREF. The P reference on VDD and the N
* reference each have their drain held at VREF by a servo on their common
* gate, so every copy sees the drain voltage of DP and DN in the settled
* loops. DN takes 64 x IREF, DP sinks 64 x IREF, IBP and IBN each sink
* 16 x IREF through a thick cascode. BIAS is the DAC's reference gate. PG,
* NF and NG are brought out for the start-up circuit.
.subckt portil_iref IOUT BIAS VREF DP DN IBP IBN PG NF NG VDD VSS

* P reference, four units of 16 IREF
XPR1    IOUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XPR2    IOUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XPR3    IOUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XPR4    IOUT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XPS     PG IOUT VREF BIAS VDD VSS portil_servo_n
XPC     PG IOUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* feed of DN
XPN1    DN PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XPN2    DN PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XPN3    DN PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XPN4    DN PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4

* feed of the N reference
XPF1    NF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XPF2    NF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XPF3    NF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XPF4    NF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4

* N reference, four units of 16 IREF
XNR1    NF NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XNR2    NF NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XNR3    NF NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XNR4    NF NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XNS     NG NF VREF PG VDD VSS portil_servo_p
XNC     NG NF sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* sink of DP
XNP1    DP NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XNP2    DP NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XNP3    DP NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XNP4    DP NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4

* amplifier bias sinks, thick cascodes against the VDDBB diodes
XBP     BP  NG  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XKP     IBP VDD BP  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XBN     BN  NG  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XKN     IBN VDD BN  VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends portil_iref
