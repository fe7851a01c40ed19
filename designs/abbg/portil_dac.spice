* -----------------------------------------------------------------------------
* portil_dac.spice : 5-bit current-steering IREF DAC
* -----------------------------------------------------------------------------

* IIN enters the 16 reference units, so each unit carries IIN / 16 and IOUT
* sinks code x IIN / 16. A weight that is off goes to VDD, never idle, so
* every unit conducts at every code. D4 to D0 are VDD logic. G is the
* units' common gate, for copies outside the DAC.
.subckt portil_dac IIN IOUT G D0 D1 D2 D3 D4 VREF VDD VSS

* mirror array
XM      IIN I1 I2 I4 I8 I16 G VSS VSS portil_dac_mirror

* A diode would leave the reference units 0.1 to 0.2 V below the weights in
* VDS, which reads 3.5% (tt -20 C) to 10% (ss -20 C) high through DIBL, so
* a servo holds their drain at VREF, where IOUT sits.
XS      G IIN VREF PB VDD VSS portil_servo_p

* Servo tail bias, IIN / 4 from four unit copies. It is taken from G, not
* from the P reference, so that the servo holds at every code, code 0 too.
XB1     PB G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XB2     PB G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XB3     PB G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XB4     PB G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBD     PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XC      G IIN sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* code inverse
XB0P    B0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XB0N    B0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XB1P    B1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XB1N    B1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XB2P    B2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XB2N    B2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XB3P    B3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XB3N    B3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XB4P    B4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XB4N    B4 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* steering pairs, output side and dump side
XO0     IOUT D0 I1  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XU0     VDD  B0 I1  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XO1     IOUT D1 I2  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XU1     VDD  B1 I2  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XO2     IOUT D2 I4  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XU2     VDD  B2 I4  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XO3     IOUT D3 I8  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XU3     VDD  B3 I8  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XO4     IOUT D4 I16 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
XU4     VDD  B4 I16 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
.ends portil_dac
