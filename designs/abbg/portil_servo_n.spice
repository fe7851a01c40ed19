* -----------------------------------------------------------------------------
* portil_servo_n.spice : drain servo with an nfet input pair
* -----------------------------------------------------------------------------

* Drives the common gate OUT so that SENSE, the reference's drain, sits at
* VREF. OUT follows SENSE and stays above the tail, so this servo serves a
* PMOS gate. The tail copies two DAC units from BIAS.
.subckt portil_servo_n OUT SENSE VREF BIAS VDD VSS

* tail
XT1     T BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XT2     T BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2

* input pair
XIS     A   SENSE T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XIR     OUT VREF  T VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2

* load mirror
XLA     A   A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
XLO     OUT A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8
.ends portil_servo_n
