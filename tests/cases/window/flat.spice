* flat island with the inv_1 PMOS drawn source first
.subckt portil_island VBULKP VBULKN VDD VSS VREF DP DN A1 Y1 VPWR1 A4 Y4 VPWR4
X0 DP VREF VDD VBULKP sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.27 ps=2.54 w=1 l=0.15
X7 Y1 A1 VPWR1 VBULKP sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52
+ as=0.26 ps=2.52 w=1 l=0.15
X8 Y4 A4 VPWR4 VBULKP sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 Y1 VPWR1 0.1f
.ends
