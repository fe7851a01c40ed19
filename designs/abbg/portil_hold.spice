* -----------------------------------------------------------------------------
* portil_hold.spice : bulk hold at zero bias while EN is low
* -----------------------------------------------------------------------------

* EN is VDD logic. With EN low, VBULKP is tied to VDD and VBULKN to VSS,
* and the reference arrays' drains DPREF and DNREF to VREF. With EN high,
* nothing in this cell draws current, and the drain switches see only the
* reference drains' offsets across them.
.subckt portil_hold EN BULKP BULKN VDD VSS VDDBB VSSBB VREF DPREF DNREF

* enable inverse
XIP     ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XIN     ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* level shift to VDDBB, HOLD high while EN is low. Each load is a long
* switch under three long devices that are always on, so that the thick
* inputs, which see only VDD on their gates, overcome it at ss -20 C
* 0.72 V, and no node of the load floats while the switch is off.
XLN1    HOLD  EN  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5
XLN2    HOLDB ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5
XLP1A   LB1 HOLD  VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XLP1B   LB2 VSS LB1 VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XLP1C   LB3 VSS LB2 VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XLP1D   HOLDB VSS LB3 VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XLP2A   LA1 HOLDB VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XLP2B   LA2 VSS LA1 VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XLP2C   LA3 VSS LA2 VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XLP2D   HOLD VSS LA3 VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20

* The weak loads cannot set the shifter while the supplies ramp, so HOLD is
* coupled to VDDBB, HOLDB and EN to VSS, and the shifter powers up holding
* whatever the inputs' gate coupling does.
XLCH    VDDBB HOLD sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XLCB    HOLDB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XLCE    EN VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* P side: VBULKP to VDD
XSP     BULKP HOLD VDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5

* N side: a current into the VSSBB well pulls GATE down to VSSBB
XNS     FEED HOLDB VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10
XNC     SINK VSS FEED VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XND     SINK SINK VSSBB VSSBB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XNM     GATE SINK VSSBB VSSBB sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XNU     GATE VSSBB VSS VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XSN     BULKN GATE VSS VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

* reference drains to VREF while held, so that the supplies' ramp does not
* lift them past the bulk and each loop starts from its reference's
* operating point. The replica drains stay free, so that the error is
* whole at the release.
XDPR    DPREF ENB VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XDPRP   DPREF EN VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
XDNR    DNREF ENB VREF VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XDNRP   DNREF EN VREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends portil_hold
