* -----------------------------------------------------------------------------
* netlist.spice : island and kit inverter for the replica bench probe
* -----------------------------------------------------------------------------

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends sky130_fd_sc_hd__inv_1

.subckt portil_island VBULKP VBULKN VDD VSS VREF DP DN A1 Y1 VPWR1 A4 Y4 VPWR4
X1 A1 VSS VBULKN VBULKP VPWR1 Y1 sky130_fd_sc_hd__inv_1
.ends portil_island
