* -----------------------------------------------------------------------------
* portil_island.spice : deep n-well island with its arrays and load cells
* -----------------------------------------------------------------------------

* The n-well, deep n-well and P array bodies are VBULKP; the isolated
* p-well and N array bodies are VBULKN. The kit cells keep their own rails.
.subckt portil_island VBULKP VBULKN VDD VSS VREF DP DN DPREF DNREF A1 Y1 VPWR1 A4 Y4 VPWR4

* replica arrays
XN  DN VREF VSS VBULKN portil_nrep
XP  DP VREF VDD VBULKP portil_prep

* reference arrays, off
XNR DNREF VSS VSS VBULKN portil_nrep
XPR DPREF VDD VDD VBULKP portil_prep

* load cells
X1  A1 VSS VBULKN VBULKP VPWR1 Y1 sky130_fd_sc_hd__inv_1
X4  A4 VSS VBULKN VBULKP VPWR4 Y4 sky130_fd_sc_hd__inv_4
.ends
