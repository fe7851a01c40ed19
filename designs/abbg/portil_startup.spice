* -----------------------------------------------------------------------------
* portil_startup.spice : IREF chain start-up, enable and bias precharge
* -----------------------------------------------------------------------------

* REF is the DAC reference drain (the IIN pin) and G its gate. PG, NF and
* NG are the P reference gate, the N reference drain and the N reference
* gate of portil_iref. IBP and IBN are the amplifiers' bias diodes. EN is
* VDD logic. At the operating point the IREF detector draws IIN / 16 and
* the bias detectors 8 x IREF each, and the logic is long-channel so that
* its leakage at ff 110 C stays near a nanoampere.
.subckt portil_startup REF G IOUT PG NF NG IBP IBN EN VDD VSS VDDBB

* followers into the DAC and N reference gates, on only while the drain
* stands a threshold above the gate, so both are off at the operating point
XFG     VDD REF G VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XFN     VDD NF NG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1

* P reference held off until the DAC conducts
XHP     PG G VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=8

* keepers, so that with IIN absent every reference is off
XKG     G VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8
XKN     NG VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8

* IIN present: the reference drain sits at VREF or above while IIN flows
* and falls towards VSS through the units without it. The inverter trips
* at 0.13 to 0.27 V, well below VREF, and its high-threshold load passes
* next to nothing at VREF.
XRP     RB REF VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=2
XRN     RB REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4

* IREF present: half a P reference unit against one DAC unit, X high once
* the P reference carries more than 8 / code of its programmed current.
* With IIN absent the unit's leakage can win at 110 C, which RB covers.
XAP     X PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4
XAN     X G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XXBP    XB X VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1
XXBN    XB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4

* IREF absent while either reads so
XOP1    O1 XB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XOP2    PRESENT RB O1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XON1    PRESENT XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XON2    PRESENT RB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XAIP    ABSENT PRESENT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XAIN    ABSENT PRESENT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1

* bias present: a half copy of each bias diode against one P reference
* unit, Y low once the diode carries twice its programmed current, which
* only the precharge reaches. The copies stay on, at 8 x IREF each,
* because a thick switch with VDD on its gate passes too little at the
* precharge's current; the pull-ups turn off with the bias latch.
XYPB    YPD IBP VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
XYPD    YPD YPD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XYPN    YP YPD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XYPP    YP PG YPS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XYPE    YPS BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XYNB    YND IBN VDDBB VDDBB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4
XYND    YND YND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XYNN    YN YND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4
XYNP    YN PG YNS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XYNE    YNS BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XBR1    BR1 YP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XBR2    READY YN BR1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XBR3    READY YP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XBR4    READY YN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1

* bias latch: set once both biases are present, reset whenever IREF is
* absent, so that the end of the precharge does not clear it
XCP1    C1 READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XCP2    BIASN BIAS C1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XCN1    BIASN READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XCN2    BIASN BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XDP1    D1 BIASN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XDP2    BIAS ABSENT D1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XDN1    BIAS BIASN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XDN2    BIAS ABSENT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XBIP    BIASB BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XBIN    BIASB BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1

* bias time: once the bias latch is set and the precharge off, one P
* reference unit charges 0.2 pF to the inverter threshold, about 10 us at
* 16 x IREF of 8 nA, while the bias nodes fall back from the precharge and
* the references recover from the precharge's switching. At VDD the unit
* runs out of drain voltage and draws nothing more.
XTP     T PG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XTR     T BIASB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XTC     T VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XTBP    TB T VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XTBN    TB T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XSTP    SET TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XSTN    SET TB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1

* enable latch: set once the bias time has run, reset whenever IREF is
* absent
XQP1    Q1 SET VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XQP2    ENN ON Q1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XQN1    ENN SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XQN2    ENN ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XEP1    E1 ENN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XEP2    ON ABSENT E1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XEN1    ON ENN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XEN2    ON ABSENT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1

* EN buffer: the hold's wide level-shift inputs load EN with their gates
* and with the Miller charge of a 3.3 V swing
XOBP    ONB ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XOBN    ONB ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1
XOUP    EN ONB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
XOUN    EN ONB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5

* bias precharge until the bias latch is set: sixteen DAC units, IIN, into
* each bias diode through a switch and a thick cascode, as the bias sinks
* have
XBP1    BP G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBP2    BP G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBP3    BP G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBP4    BP G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBP5    BP G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBP6    BP G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBP7    BP G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBP8    BP G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBP9    BP G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBP10   BP G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBP11   BP G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBP12   BP G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBP13   BP G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBP14   BP G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBP15   BP G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBP16   BP G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBPS    BPC BIASB BP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBPC    IBP VDD BPC VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
XBN1    BN G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBN2    BN G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBN3    BN G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBN4    BN G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBN5    BN G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBN6    BN G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBN7    BN G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBN8    BN G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBN9    BN G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBN10   BN G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBN11   BN G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBN12   BN G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBN13   BN G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBN14   BN G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBN15   BN G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBN16   BN G VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2
XBNS    BNC BIASB BN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XBNC    IBN VDD BNC VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
.ends portil_startup
