* -----------------------------------------------------------------------------
* portil_limit_n.spice : VBULKN forward and reverse limits for AN
* -----------------------------------------------------------------------------

* Each bias is one long thick pfet on IB, a small fraction of its 16 x IREF.
* Every nfet whose source or body can sit below VSS has its body at VSSBB,
* in the isolated p-well of AN.
.subckt portil_limit_n BULK DOWN UPB IB VDD VSS VDDBB VSSBB

* =============================================================================
* Forward limit
* =============================================================================

* divider from VSS to VDD, FORWARD = 2 / 9 x VDD
XF1      VSS VSS F1 F1 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF2      F1 F1 FORWARD FORWARD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF3      FORWARD FORWARD F3 F3 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF4      F3 F3 F4 F4 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF5      F4 F4 F5 F5 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF6      F5 F5 F6 F6 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF7      F6 F6 F7 F7 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF8      F7 F7 F8 F8 sky130_fd_pr__pfet_01v8 w=1 l=0.15
XF9      F8 F8 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15

* comparator, BULK against FORWARD
XFB      TAILF IB VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XFA      LOADF BULK TAILF VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XFV      OUTF FORWARD TAILF VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XFLA     LOADF LOADF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
XFLB     OUTF LOADF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2

* gain stage
XFS      GAINF IB VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XFG      GAINF OUTF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2

* UPB at VSS below the limit, at VDDBB once BULK reaches it
XFUP     UPB GAINF VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XFUN     UPB GAINF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1

* =============================================================================
* Reverse limit
* =============================================================================

* Six equal thick nfet diodes from VSS down to VSSBB, bodies at VSSBB. Body
* effect stretches the upper diodes, so REVERSE, three diodes above VSSBB,
* sits near VSS - 1.78 V rather than at half the span.
XR1      R1 R1 VSSBB VSSBB sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
XR2      R2 R2 R1 VSSBB sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
XR3      REVERSE REVERSE R2 VSSBB sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
XR4      R4 R4 REVERSE VSSBB sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
XR5      R5 R5 R4 VSSBB sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
XR6      VSS VSS R5 VSSBB sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1

* comparator, BULK against REVERSE, loads in the p-well
XRB      TAILR IB VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XRA      LOADR BULK TAILR VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XRV      OUTR REVERSE TAILR VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1
XRLA     LOADR LOADR VSSBB VSSBB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2
XRLB     OUTR LOADR VSSBB VSSBB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2

* Gain stage. The cascode, gated from VDD, keeps GAINR below about VDD - 1 V,
* so the output nfet sees at most 5.5 V gate to source and the output pfet
* stays off while GAINR is high.
XRS      CASCODER IB VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20
XRC      CASCODER VDD GAINR VSSBB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
XRG      GAINR OUTR VSSBB VSSBB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2

* DOWN at VSS above the limit, at VSSBB at or below it
XRDP     DOWN GAINR VSS VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
XRDN     DOWN GAINR VSSBB VSSBB sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends portil_limit_n
