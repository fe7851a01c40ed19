* -----------------------------------------------------------------------------
* portil_abbg.spice : analog body-bias generator, top schematic
* -----------------------------------------------------------------------------

.subckt portil_abbg VBULKP VBULKN VDD VSS VDDBB VSSBB VREF IIN D0 D1 D2 D3 D4
+ SP0 SP1 SN0 SN1 A1 Y1 VPWR1 A4 Y4 VPWR4

* IREF DAC and copies
XD      IIN IOUT G D0 D1 D2 D3 D4 VREF VDD VSS portil_dac
XC      IOUT G VREF DP DN IBP IBN PG NF NG VDD VSS portil_iref

* start-up, enable and bias precharge
XS      IIN G IOUT PG NF NG IBP IBN EN VDD VSS VDDBB portil_startup

* replica loops on the island
XL      VBULKP VBULKN VDD VSS VDDBB VSSBB VREF DP DN IBP IBN SP0 SP1 SN0 SN1 EN
+ A1 Y1 VPWR1 A4 Y4 VPWR4 portil_loops
.ends portil_abbg
