* flat island with two PMOS between VPWR1 and Y1
.subckt portil_island VBULKP VBULKN VDD VSS VREF DP DN A1 Y1 VPWR1 A4 Y4 VPWR4
X1 VPWR1 A1 Y1 VBULKP sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 Y1 A1 VPWR1 VBULKP sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
