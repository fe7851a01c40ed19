* -----------------------------------------------------------------------------
* portil_loops.spice : two replica loops closed on the island
* -----------------------------------------------------------------------------

* Loop form b of the settle study: each amplifier compares its replica
* drain with the drain of a matched array that is off and shares the bulk.
* IBP and IBN each sink 16 x IREF; DP sinks and DN takes 64 x IREF.
.subckt portil_loops VBULKP VBULKN VDD VSS VDDBB VSSBB VREF DP DN IBP IBN EN
+ A1 Y1 VPWR1 A4 Y4 VPWR4

* island with the replicas and load cells
XI      VBULKP VBULKN VDD VSS VREF DP DN A1 Y1 VPWR1 A4 Y4 VPWR4 portil_island

* loops
XP      VBULKP VBULKP DP IBP VREF VDD VSS VDDBB portil_loop_p
XN      VBULKN VBULKN DN IBN VREF VDD VSS VDDBB VSSBB portil_loop_n

* hold at zero bias
XH      EN VBULKP VBULKN VDD VSS VDDBB VSSBB portil_hold
.ends portil_loops
