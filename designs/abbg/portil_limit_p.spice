* -----------------------------------------------------------------------------
* portil_limit_p.spice : VBULKP forward and reverse limits for AP
* -----------------------------------------------------------------------------

* The dividers are stacks of equal thin pfet diodes, each in its own n-well
* with the body on its source, so the division holds at every process and
* temperature and the stack current follows the kit pfet's subthreshold
* current, within 0.2 to 8 x IREF at 95 mV a diode. Each bias is one long
* thick pfet on IB, a small fraction of its 16 x IREF.
.subckt portil_limit_p BULK DOWN UPB IB VDD VSS VDDBB

* =============================================================================
* Forward limit
* =============================================================================

* divider from BULK to VDDBB, FORWARD = BULK + (VDDBB - BULK) / 28
XF1      BULK BULK FORWARD FORWARD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF2      FORWARD FORWARD F2 F2 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF3      F2 F2 F3 F3 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF4      F3 F3 F4 F4 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF5      F4 F4 F5 F5 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF6      F5 F5 F6 F6 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF7      F6 F6 F7 F7 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF8      F7 F7 F8 F8 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF9      F8 F8 F9 F9 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF10     F9 F9 F10 F10 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF11     F10 F10 F11 F11 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF12     F11 F11 F12 F12 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF13     F12 F12 F13 F13 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF14     F13 F13 F14 F14 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF15     F14 F14 F15 F15 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF16     F15 F15 F16 F16 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF17     F16 F16 F17 F17 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF18     F17 F17 F18 F18 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF19     F18 F18 F19 F19 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF20     F19 F19 F20 F20 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF21     F20 F20 F21 F21 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF22     F21 F21 F22 F22 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF23     F22 F22 F23 F23 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF24     F23 F23 F24 F24 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF25     F24 F24 F25 F25 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF26     F25 F25 F26 F26 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF27     F26 F26 F27 F27 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF28     F27 F27 VDDBB VDDBB sky130_fd_pr__pfet_01v8 w=1 l=0.15

* comparator, FORWARD against VDD
XFB      TAILF IB VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XFA      LOADF FORWARD TAILF VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XFV      OUTF VDD TAILF VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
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

* divider from VDD to VDDBB, REVERSE = VDD + 19 / 26 x (VDDBB - VDD)
XR1      VDD VDD R1 R1 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR2      R1 R1 R2 R2 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR3      R2 R2 R3 R3 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR4      R3 R3 R4 R4 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR5      R4 R4 R5 R5 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR6      R5 R5 R6 R6 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR7      R6 R6 R7 R7 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR8      R7 R7 R8 R8 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR9      R8 R8 R9 R9 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR10     R9 R9 R10 R10 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR11     R10 R10 R11 R11 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR12     R11 R11 R12 R12 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR13     R12 R12 R13 R13 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR14     R13 R13 R14 R14 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR15     R14 R14 R15 R15 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR16     R15 R15 R16 R16 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR17     R16 R16 R17 R17 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR18     R17 R17 R18 R18 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR19     R18 R18 REVERSE REVERSE sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR20     REVERSE REVERSE R20 R20 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR21     R20 R20 R21 R21 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR22     R21 R21 R22 R22 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR23     R22 R22 R23 R23 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR24     R23 R23 R24 R24 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR25     R24 R24 R25 R25 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XR26     R25 R25 VDDBB VDDBB sky130_fd_pr__pfet_01v8 w=1 l=0.15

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
