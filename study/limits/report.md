# Bulk Limits of the Error Amplifiers

## 1 Design

Each error amplifier gets a limiter cell that keeps its bulk inside the body range of Portil Architecture, section 3. The cell drives the gates of two series switches, one in the pull-down path and one in the pull-up path of the amplifier's output stage, so that the stage stops driving once its bulk reaches a limit. `portil_limit_p` serves AP on VBULKP and `portil_limit_n` serves AN on VBULKN. Both are hand-written SPICE schematics in `designs/abbg` with kit devices only, and neither is wired into its amplifier or laid out yet.

The ports of the two cells are listed below.

| Port | portil_limit_p | portil_limit_n |
|------|----------------|----------------|
| BULK | VBULKP, sensed only at gates | VBULKN, sensed only at gates |
| DOWN | VDDBB above the forward limit, VSS at or below it | VSS above the reverse limit, VSSBB at or below it |
| UPB | VSS below the reverse limit, VDDBB at or above it | VSS below the forward limit, VDDBB at or above it |
| IB | gate of the amplifier's thick pfet diode at 16 x IREF | same |
| VDD, VSS, VDDBB | supplies | supplies |
| VSSBB | none | supply of the isolated p-well |

Every limit compares its bulk with a reference that comes from a stack of equal diodes. A resistive divider of the supplies cannot serve, because its current does not follow IREF. At ss -20 °C the amplifier draws about 5 pA, and a divider carrying a tenth of that across 2.6 V would need 5 TΩ. A stack of equal diodes, each with its body on its own source, divides its span exactly by symmetry at every process and temperature, as long as no current leaves its inner nodes, and its current is the subthreshold current of the kit's device at about 95 mV a diode. The thin pfet_01v8 diodes (W 1 um, L 0.15 um) carry 0.2 to 8 x IREF over the nine rows of the programming table. In development runs that are not kept, longer diodes (W 2 um, L 1 um) carried only the model's floor of about 10 fA at 27 °C, and ngspice did not converge on a stack of them.

The references and the trip points that follow from them are listed below. The N reverse stack cannot use pfets in their own n-wells, because its nodes lie below VSS, and its nfets must have their bodies at VSSBB, so body effect sets its split and the table gives the simulated range instead of a formula.

| Limit | Reference | Diodes | Trip at 0.72, 0.8, 0.88 V | Band |
|-------|-----------|--------|---------------------------|------|
| P forward | STEP = VDD + (VDDBB - VDD) / 27; VDD - BULK against STEP - VDD | 27 pfet_01v8 from VDD to VDDBB, shared with the P reverse limit | VDD - (VDDBB - VDD) / 27: 95.6, 92.6, 89.6 mV below VDD | VDD - 0.100 to VDD - 0.085 V |
| P reverse | REVERSE = VDD + 20 / 27 x (VDDBB - VDD), against BULK | the same 27 | VDD + 1.911, 1.852, 1.793 V | VDD + 1.70 to VDD + 1.95 V |
| N forward | FORWARD = 2 / 9 x VDD, against BULK | 9 pfet_01v8 from VSS to VDD | 0.160, 0.178, 0.196 V | 0.05 to 0.30 V |
| N reverse | third node of six, against BULK | 6 nfet_g5v0d10v5 (W 10 um, L 1 um) from VSS to VSSBB, bodies at VSSBB | -1.767 to -1.799 V simulated | -1.95 to -1.70 V |

The P forward limit needs a reference below VDD, which no stack between the supplies gives. It therefore compares two differences with two equal pairs on one mirror load: one pair takes BULK against VDD, the other STEP against VDD, and the comparator trips where VDD - BULK equals STEP - VDD. The first version of the cell (run B1) took the tap of a stack of 28 diodes from BULK to VDDBB against VDD instead. With that stack hanging on VBULKP, the loops' operating point failed to converge at 5 of the 27 points (all at -20 °C) in one or more of the four ratio scans of the loops study (runs R1 to R4), and ngspice fell back to a transient that ended on a false state with VBULKP near 0.3 V. With the present cell the eight decks that were run again converge, every one that had failed among them.

Each comparator is a thick-oxide pair (W 2 um, L 1 um) with a mirror load, followed by a common-source gain stage and an inverter between the output's two levels. Its tail and gain-stage load are single long thick pfets (W 0.42 um, L 20 um) with their gates on IB, so every bias current is a copy of IB and the response follows IREF. The P reverse comparator compares near 2.6 V, so it uses an nfet pair whose tail is mirrored from an nfet diode fed by one more IB copy. In the N reverse comparator the load, the gain stage and the output nfet sit in the p-well at VSSBB, and a cascode gated from VDD keeps the gain-stage node below about VDD - 1 V, so that the output nfet sees at most about 2.1 V from gate to source and the output pfet, whose source is at VSS, stays off. No thin device sees more than (VDDBB - VSS) / 28 = 0.118 V. A review of the schematic by hand found no thick device above about 3.6 V from gate to source or 5.8 V from drain to source, but no device-voltage check was run.

## 2 Runs

The runs of this report are listed below. Sections 3 to 5 give run B2. It was made with ngspice 45 on the combined SKY130A models at the process corner of each point, `.option gmin=1e-15 abstol=1e-17`, one thread for each ngspice run (`set num_threads=1` in the deck, because OMP_NUM_THREADS=1 alone left a second thread running in the transients) and three runs at a time. Every point takes IREF from the programming table through `programming::load` and `programming::lookup`.

| Run | Netlists | Command |
|-----|----------|---------|
| B1 | `portil_limit_p.spice`, `portil_limit_n.spice` at commit f63ceb8 | `tclsh study/limits/run.tcl build/limits/l3`, then `tclsh study/limits/run.tcl build/limits/l3 --tables` from the commit of this report, which changed only the number format of the tables |
| B2 | the present `portil_limit_p.spice` (P forward against a stack from VDD), `portil_limit_n.spice` unchanged | `tclsh study/limits/run.tcl build/limits/b2`, then the same with `--tables` |

The deck (`study/limits/limits.sp`) holds both cells on supplies of their own, so that each cell's currents read apart from the bench. IB comes from a thick pfet diode (W 1 um, L 2 um) on VDDBB with a bench sink of 16 x IREF. DOWN and UPB drive the gates of thick series switches (W 4 um, L 1 um), an nfet with its source at VSS (P) or VSSBB (N) and a pfet with its source at VDDBB. The bulks are ideal bench sources. The run folder is not committed.

The trips come from slow triangle ramps of the bulk in transient analysis. Each band is crossed out and back at 2.1e9 V/s for each ampere of IREF (1.4 mV/s at tt -20 °C, 5.5 V/s at ff 110 °C) in 4000 steps a leg, and the whole range (VSS to VDDBB for P, VSSBB to +0.5 V for N) at ten times that rate. The trip is the mean of the two crossings of the middle of the output's swing. The reader (`study/limits/limits.tcl`) fails a ramp that never crosses, crosses other than once each way, crosses out and back more than 2 mV apart (20 mV on the whole range), does not reach both output levels, or cannot be read. The largest difference between out and back was 1.2 mV (P forward at ff 110 °C 0.88 V). In development runs that are not kept, the deck swept the bulk in DC, and at the -20 °C rows ngspice stayed on a wrong branch near the trip: the P forward trip read VDD - 69 mV at tt -20 °C 0.88 V, where a fresh operating point and the ramp both give VDD - 89 mV, and single points of the N reverse sweep flipped. The DC sweeps were therefore replaced by the ramps.

The static currents are DC operating points with VBULKP at VDD - 0.067 V and VDD + 1.6 V and VBULKN at -1.62 V and -0.12 V, the ends of the operating points of the loops report (section 3, run L2). The driver also checks that across VDD - 0.075 V to VDD + 1.6 V (P) and -1.62 V to -0.12 V (N) of the whole-range ramp every output stays within 0.1 V of its idle level, so that both switches of each stage stay fully on.

## 3 Trip Points

The trip points of run B2 at the 27 points are listed below with the lowest DOWN and the highest UPB over the operating span of each bulk. At ss -20 °C 0.72 V the reader failed the P reverse ramp, whose output crossed the middle of its swing four times instead of twice, so that point has no figures. Every other trip lies in its band and every output stays at its idle level at the operating points.

| Point | P forward (mV from VDD) | P reverse (V above VDD) | N forward (V) | N reverse (V) | P DOWN, UPB at op (V) | N DOWN, UPB at op (V) | Misses |
|---|---|---|---|---|---|---|---|
| tt_-20_0.72 | -91.1 | 1.911 | 0.160 | -1.786 | 3.300, 0.000 | 0.000, 0.000 | none |
| tt_-20_0.8 | -88.5 | 1.851 | 0.178 | -1.786 | 3.300, 0.000 | 0.000, 0.000 | none |
| tt_-20_0.88 | -86.0 | 1.792 | 0.196 | -1.786 | 3.300, 0.000 | 0.000, 0.000 | none |
| tt_27_0.72 | -92.5 | 1.911 | 0.160 | -1.777 | 3.300, 0.000 | 0.000, 0.000 | none |
| tt_27_0.8 | -89.8 | 1.852 | 0.178 | -1.777 | 3.300, 0.000 | 0.000, 0.000 | none |
| tt_27_0.88 | -87.0 | 1.792 | 0.196 | -1.777 | 3.300, 0.000 | 0.000, 0.000 | none |
| tt_110_0.72 | -93.8 | 1.911 | 0.161 | -1.772 | 3.300, 0.000 | 0.000, 0.000 | none |
| tt_110_0.8 | -91.0 | 1.851 | 0.178 | -1.772 | 3.300, 0.000 | 0.000, 0.000 | none |
| tt_110_0.88 | -88.1 | 1.792 | 0.196 | -1.772 | 3.300, 0.000 | 0.000, 0.000 | none |
| ss_-20_0.8 | -88.8 | 1.851 | 0.178 | -1.799 | 3.300, 0.000 | 0.000, 0.000 | none |
| ss_-20_0.88 | -86.3 | 1.791 | 0.196 | -1.799 | 3.300, 0.000 | 0.000, 0.000 | none |
| ss_27_0.72 | -92.2 | 1.911 | 0.160 | -1.782 | 3.300, 0.000 | 0.000, 0.000 | none |
| ss_27_0.8 | -89.5 | 1.852 | 0.178 | -1.782 | 3.300, 0.000 | 0.000, 0.000 | none |
| ss_27_0.88 | -86.8 | 1.792 | 0.196 | -1.782 | 3.300, 0.000 | 0.000, 0.000 | none |
| ss_110_0.72 | -93.7 | 1.911 | 0.161 | -1.778 | 3.300, 0.000 | 0.000, 0.000 | none |
| ss_110_0.8 | -90.9 | 1.851 | 0.178 | -1.778 | 3.300, 0.000 | 0.000, 0.000 | none |
| ss_110_0.88 | -88.0 | 1.792 | 0.196 | -1.778 | 3.300, 0.000 | 0.000, 0.000 | none |
| ff_-20_0.72 | -91.2 | 1.911 | 0.160 | -1.778 | 3.300, 0.000 | 0.000, 0.000 | none |
| ff_-20_0.8 | -88.6 | 1.852 | 0.178 | -1.778 | 3.300, 0.000 | 0.000, 0.000 | none |
| ff_-20_0.88 | -86.0 | 1.792 | 0.196 | -1.778 | 3.300, 0.000 | 0.000, 0.000 | none |
| ff_27_0.72 | -93.0 | 1.911 | 0.160 | -1.772 | 3.300, 0.000 | 0.000, 0.000 | none |
| ff_27_0.8 | -90.2 | 1.852 | 0.178 | -1.772 | 3.300, 0.000 | 0.000, 0.000 | none |
| ff_27_0.88 | -87.5 | 1.792 | 0.196 | -1.772 | 3.300, 0.000 | 0.000, 0.000 | none |
| ff_110_0.72 | -94.1 | 1.911 | 0.161 | -1.767 | 3.300, 0.000 | 0.000, 0.000 | none |
| ff_110_0.8 | -91.3 | 1.851 | 0.178 | -1.767 | 3.300, 0.000 | 0.000, 0.000 | none |
| ff_110_0.88 | -88.4 | 1.792 | 0.196 | -1.767 | 3.300, 0.000 | 0.000, 0.000 | none |

The least margins to a band edge over the 26 points read are listed below.

| Limit | Least margin (mV) | Point |
|-------|-------------------|-------|
| P forward | 1.0 | tt_-20_0.88 |
| P reverse | 39.2 | ff_-20_0.72 |
| N forward | 103.8 | tt_110_0.88 |
| N reverse | 67.3 | ff_110_0.88 |

The P forward trip lies 1.2 to 4.5 mV nearer VDD than the stack's own trip, most at -20 °C, so the comparator of two pairs adds an offset that run B1's single pair (0.3 to 0.7 mV) did not have. Each pair sits about 92 mV from balance at the trip, where its current split saturates, so a small difference between the two pairs' bias moves the trip. At tt and ff -20 °C 0.88 V it leaves 1.0 mV to the band's edge. The operating points of the loops study at 0.72 V (run L3, section 3) lie 37 to 67 mV below VDD, so 24 to 57 mV above this trip.

## 4 Static Currents

The static currents of each cell at the two operating points of its bulk are listed below in pA, positive into the cell, as "first / second" operating point (P at VDD - 0.067 V / VDD + 1.6 V, N at -1.62 V / -0.12 V). The share is the larger VDDBB current over the amplifier's own from VDDBB, taken as 80 x IREF for AP and 160 x IREF for AN.

| Point | IREF (pA) | P VDDBB | P VDD | P VSS | P BULK | P share (%) | N VDDBB | N VDD | N VSS | N VSSBB | N BULK | N share (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_-20_0.72 | 0.677 | 13 / 13.1 | -0.28 / -0.28 | -12.7 / -12.8 | 0 / 0 | 24.2 | 7.86 / 7.22 | 0.165 / 0.165 | -1.83 / -1.59 | -6.2 / -5.8 | 0 / 0 | 7.3 |
| tt_-20_0.8 | 0.677 | 12.9 / 13 | -0.253 / -0.253 | -12.7 / -12.8 | 0 / 0 | 24.1 | 7.86 / 7.22 | 0.223 / 0.223 | -1.88 / -1.64 | -6.2 / -5.8 | 0 / 0 | 7.3 |
| tt_-20_0.88 | 0.677 | 12.9 / 13 | -0.229 / -0.229 | -12.6 / -12.7 | 0 / 0 | 24.0 | 7.86 / 7.22 | 0.302 / 0.302 | -1.96 / -1.72 | -6.2 / -5.8 | 0 / 0 | 7.3 |
| tt_27_0.72 | 61.2 | 637 / 643 | -27.3 / -27.3 | -610 / -616 | 0 / 0 | 13.1 | 363 / 337 | 17.8 / 17.8 | -107 / -97.8 | -274 / -257 | 0 / 0 | 3.7 |
| tt_27_0.8 | 61.2 | 634 / 640 | -25.2 / -25.2 | -609 / -614 | 0 / 0 | 13.1 | 363 / 337 | 22.8 / 22.8 | -112 / -103 | -274 / -257 | 0 / 0 | 3.7 |
| tt_27_0.88 | 61.2 | 631 / 636 | -23.3 / -23.3 | -608 / -613 | 0 / 0 | 13.0 | 363 / 337 | 29 / 29 | -118 / -109 | -274 / -257 | 0 / 0 | 3.7 |
| tt_110_0.72 | 494 | 6.6e+03 / 6.62e+03 | -3.7e+03 / -3.7e+03 | -2.9e+03 / -2.92e+03 | 0 / 0 | 16.7 | 1.63e+03 / 1.54e+03 | 2.81e+03 / 2.81e+03 | -2.42e+03 / -2.39e+03 | -2.03e+03 / -1.97e+03 | 0 / 0 | 2.1 |
| tt_110_0.8 | 494 | 6.41e+03 / 6.43e+03 | -3.52e+03 / -3.52e+03 | -2.89e+03 / -2.92e+03 | 0 / 0 | 16.3 | 1.63e+03 / 1.54e+03 | 3.3e+03 / 3.3e+03 | -2.9e+03 / -2.87e+03 | -2.03e+03 / -1.97e+03 | 0 / 0 | 2.1 |
| tt_110_0.88 | 494 | 6.23e+03 / 6.25e+03 | -3.34e+03 / -3.34e+03 | -2.89e+03 / -2.91e+03 | 0 / 0 | 15.8 | 1.63e+03 / 1.54e+03 | 3.84e+03 / 3.84e+03 | -3.45e+03 / -3.42e+03 | -2.03e+03 / -1.97e+03 | 0 / 0 | 2.1 |
| ss_-20_0.8 | 0.0677 | 2.22 / 2.24 | -0.045 / -0.0451 | -2.18 / -2.19 | 0 / 0 | 41.3 | 1.56 / 1.45 | 0.0408 / 0.0408 | -0.151 / -0.107 | -1.45 / -1.38 | 0 / 0 | 14.4 |
| ss_-20_0.88 | 0.0677 | 2.21 / 2.23 | -0.0415 / -0.0414 | -2.17 / -2.19 | 0 / 0 | 41.2 | 1.56 / 1.45 | 0.0525 / 0.0525 | -0.163 / -0.119 | -1.45 / -1.38 | 0 / 0 | 14.4 |
| ss_27_0.72 | 7.8 | 121 / 122 | -5.66 / -5.66 | -115 / -116 | 0 / 0 | 19.5 | 69.7 / 64.1 | 3.61 / 3.61 | -15.1 / -13.1 | -58.1 / -54.6 | 0 / 0 | 5.6 |
| ss_27_0.8 | 7.8 | 120 / 121 | -5.2 / -5.2 | -115 / -116 | 0 / 0 | 19.4 | 69.7 / 64.1 | 4.67 / 4.67 | -16.2 / -14.2 | -58.1 / -54.6 | 0 / 0 | 5.6 |
| ss_27_0.88 | 7.8 | 120 / 120 | -4.78 / -4.78 | -115 / -116 | 0 / 0 | 19.3 | 69.7 / 64.1 | 6.03 / 6.03 | -17.6 / -15.5 | -58.1 / -54.6 | 0 / 0 | 5.6 |
| ss_110_0.72 | 494 | 4.59e+03 / 4.61e+03 | -1.28e+03 / -1.28e+03 | -3.31e+03 / -3.33e+03 | 0 / 0 | 11.7 | 1.89e+03 / 1.78e+03 | 947 / 947 | -978 / -941 | -1.86e+03 / -1.78e+03 | 0 / 0 | 2.4 |
| ss_110_0.8 | 494 | 4.51e+03 / 4.54e+03 | -1.21e+03 / -1.21e+03 | -3.3e+03 / -3.32e+03 | 0 / 0 | 11.5 | 1.89e+03 / 1.78e+03 | 1.13e+03 / 1.13e+03 | -1.16e+03 / -1.12e+03 | -1.86e+03 / -1.78e+03 | 0 / 0 | 2.4 |
| ss_110_0.88 | 494 | 4.44e+03 / 4.46e+03 | -1.14e+03 / -1.14e+03 | -3.3e+03 / -3.32e+03 | 0 / 0 | 11.3 | 1.89e+03 / 1.78e+03 | 1.34e+03 / 1.34e+03 | -1.37e+03 / -1.33e+03 | -1.86e+03 / -1.78e+03 | 0 / 0 | 2.4 |
| ff_-20_0.72 | 8.72 | 110 / 111 | -2 / -2 | -108 / -109 | 0 / 0 | 15.9 | 81 / 73.7 | 1.18 / 1.18 | -18.8 / -16.4 | -63.4 / -58.4 | 0 / 0 | 5.8 |
| ff_-20_0.8 | 8.72 | 110 / 111 | -1.81 / -1.81 | -108 / -109 | 0 / 0 | 15.9 | 81 / 73.7 | 1.6 / 1.6 | -19.2 / -16.9 | -63.4 / -58.4 | 0 / 0 | 5.8 |
| ff_-20_0.88 | 8.72 | 109 / 110 | -1.64 / -1.64 | -108 / -109 | 0 / 0 | 15.8 | 81 / 73.7 | 2.16 / 2.16 | -19.8 / -17.4 | -63.4 / -58.4 | 0 / 0 | 5.8 |
| ff_27_0.72 | 559 | 3.93e+03 / 3.98e+03 | -128 / -128 | -3.8e+03 / -3.85e+03 | 0 / 0 | 8.9 | 2.72e+03 / 2.51e+03 | 86.8 / 86.8 | -707 / -649 | -2.09e+03 / -1.95e+03 | 0 / 0 | 3.0 |
| ff_27_0.8 | 559 | 3.92e+03 / 3.96e+03 | -119 / -119 | -3.8e+03 / -3.84e+03 | 0 / 0 | 8.9 | 2.72e+03 / 2.51e+03 | 109 / 109 | -729 / -671 | -2.09e+03 / -1.95e+03 | 0 / 0 | 3.0 |
| ff_27_0.88 | 559 | 3.91e+03 / 3.95e+03 | -111 / -111 | -3.8e+03 / -3.84e+03 | 0 / 0 | 8.8 | 2.72e+03 / 2.51e+03 | 135 / 135 | -756 / -698 | -2.09e+03 / -1.95e+03 | 0 / 0 | 3.0 |
| ff_110_0.72 | 2.64e+03 | 2.23e+04 / 2.24e+04 | -1.02e+04 / -1.02e+04 | -1.21e+04 / -1.22e+04 | 0 / 0 | 10.6 | 8.06e+03 / 7.54e+03 | 7.91e+03 / 7.91e+03 | -8.47e+03 / -8.33e+03 | -7.5e+03 / -7.13e+03 | 0 / 0 | 1.9 |
| ff_110_0.8 | 2.64e+03 | 2.18e+04 / 2.19e+04 | -9.73e+03 / -9.73e+03 | -1.21e+04 / -1.22e+04 | 0 / 0 | 10.4 | 8.06e+03 / 7.54e+03 | 9.17e+03 / 9.17e+03 | -9.72e+03 / -9.59e+03 | -7.5e+03 / -7.13e+03 | 0 / 0 | 1.9 |
| ff_110_0.88 | 2.64e+03 | 2.13e+04 / 2.14e+04 | -9.28e+03 / -9.28e+03 | -1.2e+04 / -1.22e+04 | 0 / 0 | 10.2 | 8.06e+03 / 7.54e+03 | 1.06e+04 / 1.06e+04 | -1.11e+04 / -1.1e+04 | -7.5e+03 / -7.13e+03 | 0 / 0 | 1.9 |

Neither cell takes or gives current at its bulk. The N cell takes 1.9 to 14% of AN's current. The P cell takes 8.8 to 41%, and more than 15% at tt and ss -20 °C, ss 27 °C, ff -20 °C and tt 110 °C. The stack from VDD to VDDBB carries the kit pfet's subthreshold current at about 95 mV a diode, which does not follow the programmed IREF: at tt 110 °C it returns 3.3 to 3.7 nA into VDD, against 0.49 nA of IREF. The long bias copies carry several times their share of IB at -20 °C. These currents are not "nothing measurable" at the operating point, and they stand open in `signoff/pending`.

## 5 Hand Check

At tt 27 °C and 0.8 V the stack puts STEP at 0.8 + (3.3 - 0.8) / 27 = 0.89259 V, and the comparator trips where 0.8 - BULK = STEP - 0.8, at BULK = 0.70741 V, 92.6 mV below VDD. Run B2 gives 89.8 mV below VDD, so the comparator adds 2.8 mV. The P reverse tap gives 0.8 + 20 / 27 x 2.5 = 2.652 V, 1.852 V above VDD, against 1.852 V in run B2. The N forward divider gives 2 / 9 x 0.8 = 0.1778 V against 0.178 V.

## 6 Not Run

The following were not run, and each stands open:

- mismatch. The P forward trip rests on the first diode of 27 matching the other 26 and on the offset of two pairs, and the band leaves 1.0 mV at -20 °C 0.88 V. With diodes of 0.15 um² the local threshold spread alone is likely to exceed that, so the diodes and the pairs need area or a trim before this limit can be relied on.
- leakage of each diode's own n-well to the substrate, which the kit's models do not contain. At 110 °C it draws current from the inner nodes of the stack and shifts the division.
- the P reverse trip at ss -20 °C 0.72 V, whose ramp the reader failed in run B2.
- a device-voltage check, layout, extraction and the fs and sf corners.

The limiters inside AP and AN were run in the loops study (run L3), with releases from the hold and feed steps at the 27 points.
