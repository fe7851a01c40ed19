* -----------------------------------------------------------------------------
* portil_hold.spice : bulk hold at zero bias while EN is low
* -----------------------------------------------------------------------------

* EN is VDD logic. With EN low, VBULKP is tied to VDD and VBULKN to VSS.
* With EN high, nothing in this cell draws current.
.subckt portil_hold EN BULKP BULKN VDD VSS VDDBB VSSBB

* enable inverse
XIP     ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XIN     ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* level shift to VDDBB, HOLD high while EN is low
XLN1    HOLD  EN  VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5
XLN2    HOLDB ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5
XLP1    HOLDB HOLD  VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XLP2    HOLD  HOLDB VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20

* P side: VBULKP to VDD
XSP     BULKP HOLD VDD VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5

* N side: a current into the VSSBB well pulls GATE down to VSSBB
XNS     FEED HOLDB VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10
XNC     SINK VSS FEED VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XND     SINK SINK VSSBB VSSBB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XNM     GATE SINK VSSBB VSSBB sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XNU     GATE VSSBB VSS VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XSN     BULKN GATE VSS VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends portil_hold
