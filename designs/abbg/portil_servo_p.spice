* -----------------------------------------------------------------------------
* portil_servo_p.spice : drain servo with a pfet input pair
* -----------------------------------------------------------------------------

* Drives the common gate OUT so that SENSE, the reference's drain, sits at
* VREF. OUT follows SENSE down to a few UT above VSS, so this servo serves
* an NMOS gate. The tail is one pfet_01v8_lvt unit of W 2 um, L 4 um on BIAS.
.subckt portil_servo_p OUT SENSE VREF BIAS VDD VSS

* tail
XT      T BIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4

* input pair
XIS     A   SENSE T VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
XIR     OUT VREF  T VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2

* load mirror
XLA     A   A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8
XLO     OUT A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8
.ends portil_servo_p
