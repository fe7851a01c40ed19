* -----------------------------------------------------------------------------
* portil_limit_p.spice : VBULKP forward and reverse limits for AP
* -----------------------------------------------------------------------------

* Every bias is a long thick pfet with its gate on IB, a small fraction of
* its 16 x IREF. The reference is one stack of 27 equal thin pfet diodes from
* VDD to VDDBB, each in its own n-well with the body on its source, so the
* division holds at every process and temperature while the stack current
* follows the subthreshold current of the kit's pfet. Nothing of the stack
* hangs on BULK: an earlier stack from BULK to VDDBB kept the loops'
* operating point from converging at the cold rows.
.subckt portil_limit_p BULK DOWN UPB IB VDD VSS VDDBB

* =============================================================================
* Reference
* =============================================================================

* divider from VDD to VDDBB: STEP = VDD + (VDDBB - VDD) / 27 and
* REVERSE = VDD + 20 / 27 x (VDDBB - VDD)
XS1      VDD VDD STEP STEP sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS2      STEP STEP R2 R2 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS3      R2 R2 R3 R3 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS4      R3 R3 R4 R4 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS5      R4 R4 R5 R5 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS6      R5 R5 R6 R6 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS7      R6 R6 R7 R7 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS8      R7 R7 R8 R8 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS9      R8 R8 R9 R9 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS10     R9 R9 R10 R10 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS11     R10 R10 R11 R11 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS12     R11 R11 R12 R12 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS13     R12 R12 R13 R13 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS14     R13 R13 R14 R14 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS15     R14 R14 R15 R15 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS16     R15 R15 R16 R16 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS17     R16 R16 R17 R17 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS18     R17 R17 R18 R18 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS19     R18 R18 R19 R19 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS20     R19 R19 REVERSE REVERSE sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS21     REVERSE REVERSE R21 R21 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS22     R21 R21 R22 R22 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS23     R22 R22 R23 R23 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS24     R23 R23 R24 R24 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS25     R24 R24 R25 R25 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS26     R25 R25 R26 R26 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XS27     R26 R26 VDDBB VDDBB sky130_fd_pr__pfet_01v8 w=1 l=0.15

* =============================================================================
* Forward limit
* =============================================================================

* comparator, VDD - BULK against STEP - VDD: trips at VDD - (VDDBB - VDD) / 27
XFB      TAILF IB VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XFC      TAILS IB VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XFA      LOADF BULK TAILF VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XFV      OUTF VDD TAILF VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XFP      LOADF STEP TAILS VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XFQ      OUTF VDD TAILS VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XFLA     LOADF LOADF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
XFLB     OUTF LOADF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2

* gain stage
XFS      GAINF IB VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XFG      GAINF OUTF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2

* DOWN at VDDBB above the limit, at VSS at or below it
XFDP     DOWN GAINF VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XFDN     DOWN GAINF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1

* =============================================================================
* Reverse limit
* =============================================================================

* sink bias
XRB      SINKR IB VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XRND     SINKR SINKR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2

* comparator, BULK against REVERSE
XRT      TAILR SINKR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
XRA      LOADR BULK TAILR VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XRV      OUTR REVERSE TAILR VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
XRLA     LOADR LOADR VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2
XRLB     OUTR LOADR VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2

* gain stage
XRS      GAINR SINKR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
XRG      GAINR OUTR VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2

* UPB at VSS below the limit, at VDDBB once BULK reaches it
XRUP     UPB GAINR VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XRUN     UPB GAINR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends portil_limit_p
