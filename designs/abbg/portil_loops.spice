* -----------------------------------------------------------------------------
* portil_loops.spice : two replica loops closed on the island
* -----------------------------------------------------------------------------

* Loop form b of the settle study: each amplifier compares its replica
* drain with the drain of a matched array in the island that is off and
* shares the bulk. IBP and IBN each sink 16 x IREF; DP sinks and DN takes
* 64 x IREF. SP1 SP0 and SN1 SN0 select each amplifier's bias ratio.
.subckt portil_loops VBULKP VBULKN VDD VSS VDDBB VSSBB VREF DP DN IBP IBN
+ SP0 SP1 SN0 SN1 EN A1 Y1 VPWR1 A4 Y4 VPWR4

* island with the replicas, reference arrays and load cells
XI      VBULKP VBULKN VDD VSS VREF DP DN DPREF DNREF A1 Y1 VPWR1 A4 Y4 VPWR4
+ portil_island

* loops
XP      VBULKP VBULKP DP DPREF IBP SP0 SP1 VREF VDD VSS VDDBB portil_loop_p
XN      VBULKN VBULKN DN DNREF IBN SN0 SN1 VREF VDD VSS VDDBB VSSBB portil_loop_n

* hold at zero bias
XH      EN VBULKP VBULKN VDD VSS VDDBB VSSBB VREF DPREF DNREF portil_hold
.ends portil_loops
