# Bulk Limits of the Error Amplifiers

## 1 Design

Each error amplifier gets a limiter cell that keeps its bulk inside the body range of Portil Architecture, section 3. The cell drives the gates of two series switches, one in the pull-down path and one in the pull-up path of the amplifier's output stage, so that the stage stops driving once its bulk reaches a limit. `portil_limit_p` serves AP on VBULKP and `portil_limit_n` serves AN on VBULKN. Both are hand-written SPICE schematics in `designs/abbg` with kit devices only, and neither is wired into its amplifier or laid out yet.

The ports of the two cells are listed below.

| Port | portil_limit_p | portil_limit_n |
|------|----------------|----------------|
| BULK | VBULKP, sensed only at gates and at the divider of the forward limit | VBULKN, sensed only at gates |
| DOWN | VDDBB above the forward limit, VSS at or below it | VSS above the reverse limit, VSSBB at or below it |
| UPB | VSS below the reverse limit, VDDBB at or above it | VSS below the forward limit, VDDBB at or above it |
| IB | gate of the amplifier's thick pfet diode at 16 x IREF | same |
| VDD, VSS, VDDBB | supplies | supplies |
| VSSBB | none | supply of the isolated p-well |

Every limit compares its bulk with a reference that comes from a stack of equal diodes. A resistive divider of the supplies cannot serve, because its current does not follow IREF. At ss -20 °C the amplifier draws about 5 pA, and a divider carrying a tenth of that across 2.6 V would need 5 TΩ. A stack of equal diodes, each with its body on its own source, divides its span exactly by symmetry at every process and temperature, as long as no current leaves its inner nodes, and its current is the subthreshold current of the kit's device at about 95 mV a diode. The thin pfet_01v8 diodes (W 1 um, L 0.15 um) carry 0.2 to 8 x IREF over the nine rows of the programming table. In development runs that are not kept, longer diodes (W 2 um, L 1 um) carried only the model's floor of about 10 fA at 27 °C, and ngspice did not converge on a stack of them.

The references and the trip points that follow from them are listed below. The N reverse stack cannot use pfets in their own n-wells, because its nodes lie below VSS, and its nfets must have their bodies at VSSBB, so body effect sets its split and the table gives the simulated range instead of a formula.

| Limit | Reference | Diodes | Trip at 0.72, 0.8, 0.88 V | Band |
|-------|-----------|--------|---------------------------|------|
| P forward | FORWARD = BULK + (VDDBB - BULK) / 28, against VDD | 28 pfet_01v8 from BULK to VDDBB | VDD - (VDDBB - VDD) / 27: 95.6, 92.6, 89.6 mV below VDD | VDD - 0.100 to VDD - 0.085 V |
| P reverse | REVERSE = VDD + 19 / 26 x (VDDBB - VDD), against BULK | 26 pfet_01v8 from VDD to VDDBB | VDD + 1.886, 1.827, 1.769 V | VDD + 1.70 to VDD + 1.95 V |
| N forward | FORWARD = 2 / 9 x VDD, against BULK | 9 pfet_01v8 from VSS to VDD | 0.160, 0.178, 0.196 V | 0.05 to 0.30 V |
| N reverse | third node of six, against BULK | 6 nfet_g5v0d10v5 (W 10 um, L 1 um) from VSS to VSSBB, bodies at VSSBB | -1.767 to -1.799 V simulated | -1.95 to -1.70 V |

Each comparator is a thick-oxide pair (W 2 um, L 1 um) with a mirror load, followed by a common-source gain stage and an inverter between the output's two levels. Its tail and gain-stage load are single long thick pfets (W 0.42 um, L 20 um) with their gates on IB, so every bias current is a copy of IB and the response follows IREF. The P reverse comparator compares near 2.6 V, so it uses an nfet pair whose tail is mirrored from an nfet diode fed by one more IB copy. In the N reverse comparator the load, the gain stage and the output nfet sit in the p-well at VSSBB, and a cascode gated from VDD keeps the gain-stage node below about VDD - 1 V, so that the output nfet sees at most about 2.1 V from gate to source and the output pfet, whose source is at VSS, stays off. No thin device sees more than (VDDBB - VSS) / 28 = 0.118 V. A review of the schematic by hand found no thick device above about 3.6 V from gate to source or 5.8 V from drain to source, but no device-voltage check was run.

## 2 Runs

The run of this report is listed below. It was made with ngspice 45 on the combined SKY130A models at the process corner of each point, `.option gmin=1e-15 abstol=1e-17`, one thread for each ngspice run (`set num_threads=1` in the deck, because OMP_NUM_THREADS=1 alone left a second thread running in the transients) and three runs at a time. Every point takes IREF from the programming table through `programming::load` and `programming::lookup`.

| Run | Netlists | Command |
|-----|----------|---------|
| B1 | `portil_limit_p.spice`, `portil_limit_n.spice` at commit f63ceb8 | `tclsh study/limits/run.tcl build/limits/l3`, then `tclsh study/limits/run.tcl build/limits/l3 --tables` from the commit of this report, which changed only the number format of the tables |

The deck (`study/limits/limits.sp`) holds both cells on supplies of their own, so that each cell's currents read apart from the bench. IB comes from a thick pfet diode (W 1 um, L 2 um) on VDDBB with a bench sink of 16 x IREF. DOWN and UPB drive the gates of thick series switches (W 4 um, L 1 um), an nfet with its source at VSS (P) or VSSBB (N) and a pfet with its source at VDDBB. The bulks are ideal bench sources. The run folder is not committed.

The trips come from slow triangle ramps of the bulk in transient analysis. Each band is crossed out and back at 2.1e9 V/s for each ampere of IREF (1.4 mV/s at tt -20 °C, 5.5 V/s at ff 110 °C) in 4000 steps a leg, and the whole range (VSS to VDDBB for P, VSSBB to +0.5 V for N) at ten times that rate. The trip is the mean of the two crossings of the middle of the output's swing. The reader (`study/limits/limits.tcl`) fails a ramp that never crosses, crosses other than once each way, crosses out and back more than 2 mV apart (20 mV on the whole range), does not reach both output levels, or cannot be read. The largest difference between out and back was 1.2 mV (P forward at ff 110 °C 0.88 V). In development runs that are not kept, the deck swept the bulk in DC, and at the -20 °C rows ngspice stayed on a wrong branch near the trip: the P forward trip read VDD - 69 mV at tt -20 °C 0.88 V, where a fresh operating point and the ramp both give VDD - 89 mV, and single points of the N reverse sweep flipped. The DC sweeps were therefore replaced by the ramps.

The static currents are DC operating points with VBULKP at VDD - 0.067 V and VDD + 1.6 V and VBULKN at -1.62 V and -0.12 V, the ends of the operating points of the loops report (section 3, run L2). The driver also checks that across VDD - 0.075 V to VDD + 1.6 V (P) and -1.62 V to -0.12 V (N) of the whole-range ramp every output stays within 0.1 V of its idle level, so that both switches of each stage stay fully on.

## 3 Trip Points

The trip points of run B1 at the 27 points are listed below with the lowest DOWN and the highest UPB over the operating span of each bulk. Every trip lies in its band and every output stays at its idle level at the operating points.

| Point | P forward (mV from VDD) | P reverse (V above VDD) | N forward (V) | N reverse (V) | P DOWN, UPB at op (V) | N DOWN, UPB at op (V) | Misses |
|---|---|---|---|---|---|---|---|
| tt_-20_0.72 | -95.2 | 1.885 | 0.160 | -1.786 | 3.300, 0.000 | 0.000, 0.000 | none |
| tt_-20_0.8 | -92.3 | 1.827 | 0.178 | -1.786 | 3.300, 0.000 | 0.000, 0.000 | none |
| tt_-20_0.88 | -89.3 | 1.768 | 0.196 | -1.786 | 3.300, 0.000 | 0.000, 0.000 | none |
| tt_27_0.72 | -95.2 | 1.885 | 0.160 | -1.777 | 3.300, 0.000 | 0.000, 0.000 | none |
| tt_27_0.8 | -92.2 | 1.827 | 0.178 | -1.777 | 3.300, 0.000 | 0.000, 0.000 | none |
| tt_27_0.88 | -89.2 | 1.768 | 0.196 | -1.777 | 3.300, 0.000 | 0.000, 0.000 | none |
| tt_110_0.72 | -94.9 | 1.885 | 0.161 | -1.772 | 3.300, 0.000 | 0.000, 0.000 | none |
| tt_110_0.8 | -91.9 | 1.826 | 0.178 | -1.772 | 3.300, 0.000 | 0.000, 0.000 | none |
| tt_110_0.88 | -88.9 | 1.768 | 0.196 | -1.772 | 3.300, 0.000 | 0.000, 0.000 | none |
| ss_-20_0.72 | -95.2 | 1.885 | 0.160 | -1.799 | 3.300, 0.000 | 0.000, 0.000 | none |
| ss_-20_0.8 | -92.1 | 1.826 | 0.178 | -1.799 | 3.300, 0.000 | 0.000, 0.000 | none |
| ss_-20_0.88 | -89.2 | 1.768 | 0.196 | -1.799 | 3.300, 0.000 | 0.000, 0.000 | none |
| ss_27_0.72 | -95.1 | 1.885 | 0.160 | -1.782 | 3.300, 0.000 | 0.000, 0.000 | none |
| ss_27_0.8 | -92.2 | 1.827 | 0.178 | -1.782 | 3.300, 0.000 | 0.000, 0.000 | none |
| ss_27_0.88 | -89.2 | 1.768 | 0.196 | -1.782 | 3.300, 0.000 | 0.000, 0.000 | none |
| ss_110_0.72 | -95.0 | 1.885 | 0.161 | -1.778 | 3.300, 0.000 | 0.000, 0.000 | none |
| ss_110_0.8 | -92.0 | 1.826 | 0.178 | -1.778 | 3.300, 0.000 | 0.000, 0.000 | none |
| ss_110_0.88 | -89.0 | 1.768 | 0.196 | -1.778 | 3.300, 0.000 | 0.000, 0.000 | none |
| ff_-20_0.72 | -95.2 | 1.885 | 0.160 | -1.778 | 3.300, 0.000 | 0.000, 0.000 | none |
| ff_-20_0.8 | -92.3 | 1.827 | 0.178 | -1.778 | 3.300, 0.000 | 0.000, 0.000 | none |
| ff_-20_0.88 | -89.3 | 1.768 | 0.196 | -1.778 | 3.300, 0.000 | 0.000, 0.000 | none |
| ff_27_0.72 | -95.2 | 1.885 | 0.160 | -1.772 | 3.300, 0.000 | 0.000, 0.000 | none |
| ff_27_0.8 | -92.2 | 1.827 | 0.178 | -1.772 | 3.300, 0.000 | 0.000, 0.000 | none |
| ff_27_0.88 | -89.2 | 1.768 | 0.196 | -1.772 | 3.300, 0.000 | 0.000, 0.000 | none |
| ff_110_0.72 | -94.9 | 1.885 | 0.161 | -1.767 | 3.300, 0.000 | 0.000, 0.000 | none |
| ff_110_0.8 | -92.0 | 1.826 | 0.178 | -1.767 | 3.300, 0.000 | 0.000, 0.000 | none |
| ff_110_0.88 | -89.0 | 1.768 | 0.196 | -1.767 | 3.300, 0.000 | 0.000, 0.000 | none |

The least margins to a band edge over the 27 points are listed below.

| Limit | Least margin (mV) | Point |
|-------|-------------------|-------|
| P forward | 3.9 | tt_110_0.88 |
| P reverse | 64.9 | tt_27_0.72 |
| N forward | 103.8 | tt_110_0.88 |
| N reverse | 67.3 | ff_110_0.88 |

The P forward trip lies 0.3 to 0.7 mV above the divider's own trip at every point, so its margin is the divider's, 4.4 mV at 0.72 V and 4.6 mV at 0.88 V, less that offset. The operating points of the loops report at 0.72 V lie 51 to 67 mV below VDD, so 28 to 44 mV above this trip, and every output sits at its idle level from VDD - 0.075 V up. The loops bench at 0.72 V that DR33 also asks for was not run with the limiters.

## 4 Static Currents

The static currents of each cell at the two operating points of its bulk are listed below in pA, positive into the cell, as "first / second" operating point (P at VDD - 0.067 V / VDD + 1.6 V, N at -1.62 V / -0.12 V). The share is the larger VDDBB current over the amplifier's own from VDDBB, taken as 80 x IREF for AP and 160 x IREF for AN.

| Point | IREF (pA) | P VDDBB | P VDD | P VSS | P BULK | P share (%) | N VDDBB | N VDD | N VSS | N VSSBB | N BULK | N share (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_-20_0.72 | 0.677 | 11.5 / 11.1 | -0.317 / -0.317 | -10.9 / -10.7 | -0.27 / -0.0336 | 21.2 | 7.87 / 7.22 | 0.165 / 0.165 | -1.83 / -1.59 | -6.2 / -5.8 | 0 / 0 | 7.3 |
| tt_-20_0.8 | 0.677 | 11.4 / 11 | -0.286 / -0.286 | -10.9 / -10.7 | -0.245 / -0.0299 | 21.1 | 7.87 / 7.22 | 0.223 / 0.223 | -1.88 / -1.64 | -6.2 / -5.8 | 0 / 0 | 7.3 |
| tt_-20_0.88 | 0.677 | 11.4 / 11 | -0.257 / -0.257 | -10.9 / -10.7 | -0.223 / -0.0263 | 21.0 | 7.87 / 7.22 | 0.302 / 0.302 | -1.96 / -1.72 | -6.2 / -5.8 | 0 / 0 | 7.3 |
| tt_27_0.72 | 61.2 | 579 / 549 | -30.2 / -30.2 | -522 / -514 | -26.6 / -4.15 | 11.8 | 363 / 337 | 17.8 / 17.8 | -107 / -97.8 | -274 / -257 | 0 / 0 | 3.7 |
| tt_27_0.8 | 61.2 | 575 / 545 | -27.8 / -27.8 | -523 / -514 | -24.6 / -3.67 | 11.7 | 363 / 337 | 22.8 / 22.8 | -112 / -103 | -274 / -257 | 0 / 0 | 3.7 |
| tt_27_0.88 | 61.2 | 571 / 542 | -25.6 / -25.6 | -523 / -513 | -22.8 / -3.22 | 11.7 | 363 / 337 | 29 / 29 | -118 / -109 | -274 / -257 | 0 / 0 | 3.7 |
| tt_110_0.72 | 494 | 1e+04 / 7.35e+03 | -3.94e+03 / -3.94e+03 | -2.47e+03 / -2.44e+03 | -3.64e+03 / -966 | 25.4 | 1.63e+03 / 1.54e+03 | 2.81e+03 / 2.81e+03 | -2.42e+03 / -2.39e+03 | -2.03e+03 / -1.97e+03 | 0 / 0 | 2.1 |
| tt_110_0.8 | 494 | 9.67e+03 / 7.05e+03 | -3.74e+03 / -3.74e+03 | -2.47e+03 / -2.44e+03 | -3.46e+03 / -872 | 24.5 | 1.63e+03 / 1.54e+03 | 3.3e+03 / 3.3e+03 | -2.9e+03 / -2.87e+03 | -2.03e+03 / -1.97e+03 | 0 / 0 | 2.1 |
| tt_110_0.88 | 494 | 9.31e+03 / 6.77e+03 | -3.55e+03 / -3.55e+03 | -2.47e+03 / -2.44e+03 | -3.29e+03 / -781 | 23.6 | 1.63e+03 / 1.54e+03 | 3.84e+03 / 3.84e+03 | -3.45e+03 / -3.42e+03 | -2.03e+03 / -1.97e+03 | 0 / 0 | 2.1 |
| ss_-20_0.72 | 0.0677 | 1.96 / 1.89 | -0.0546 / -0.0546 | -1.86 / -1.82 | -0.0476 / -0.0105 | 36.2 | 1.56 / 1.45 | 0.0321 / 0.0321 | -0.143 / -0.0986 | -1.45 / -1.38 | 0 / 0 | 14.4 |
| ss_-20_0.8 | 0.0677 | 1.95 / 1.88 | -0.05 / -0.05 | -1.86 / -1.82 | -0.0439 / -0.00968 | 36.0 | 1.56 / 1.45 | 0.0408 / 0.0408 | -0.151 / -0.107 | -1.45 / -1.38 | 0 / 0 | 14.4 |
| ss_-20_0.88 | 0.0677 | 1.94 / 1.87 | -0.0457 / -0.0457 | -1.86 / -1.82 | -0.0405 / -0.00892 | 35.9 | 1.56 / 1.45 | 0.0525 / 0.0525 | -0.163 / -0.119 | -1.45 / -1.38 | 0 / 0 | 14.4 |
| ss_27_0.72 | 7.8 | 111 / 104 | -6.28 / -6.28 | -99.1 / -97.1 | -5.5 / -0.812 | 17.8 | 69.7 / 64.1 | 3.61 / 3.61 | -15.1 / -13.1 | -58.1 / -54.6 | 0 / 0 | 5.6 |
| ss_27_0.8 | 7.8 | 110 / 103 | -5.75 / -5.75 | -99 / -96.9 | -5.06 / -0.718 | 17.6 | 69.7 / 64.1 | 4.67 / 4.67 | -16.2 / -14.2 | -58.1 / -54.6 | 0 / 0 | 5.6 |
| ss_27_0.88 | 7.8 | 109 / 103 | -5.27 / -5.27 | -99 / -96.8 | -4.67 / -0.63 | 17.4 | 69.7 / 64.1 | 6.03 / 6.03 | -17.6 / -15.5 | -58.1 / -54.6 | 0 / 0 | 5.6 |
| ss_110_0.72 | 494 | 5.45e+03 / 4.46e+03 | -1.37e+03 / -1.37e+03 | -2.82e+03 / -2.78e+03 | -1.26e+03 / -302 | 13.8 | 1.89e+03 / 1.78e+03 | 947 / 947 | -978 / -941 | -1.86e+03 / -1.78e+03 | 0 / 0 | 2.4 |
| ss_110_0.8 | 494 | 5.3e+03 / 4.35e+03 | -1.3e+03 / -1.3e+03 | -2.82e+03 / -2.78e+03 | -1.19e+03 / -272 | 13.4 | 1.89e+03 / 1.78e+03 | 1.13e+03 / 1.13e+03 | -1.16e+03 / -1.12e+03 | -1.86e+03 / -1.78e+03 | 0 / 0 | 2.4 |
| ss_110_0.88 | 494 | 5.17e+03 / 4.24e+03 | -1.22e+03 / -1.22e+03 | -2.82e+03 / -2.78e+03 | -1.13e+03 / -243 | 13.1 | 1.89e+03 / 1.78e+03 | 1.34e+03 / 1.34e+03 | -1.37e+03 / -1.33e+03 | -1.86e+03 / -1.78e+03 | 0 / 0 | 2.4 |
| ff_-20_0.72 | 8.72 | 97.4 / 94.4 | -2.26 / -2.26 | -93.2 / -91.9 | -1.93 / -0.212 | 14.0 | 81 / 73.7 | 1.18 / 1.18 | -18.8 / -16.4 | -63.4 / -58.4 | 0 / 0 | 5.8 |
| ff_-20_0.8 | 8.72 | 97 / 94 | -2.04 / -2.04 | -93.2 / -91.8 | -1.76 / -0.185 | 13.9 | 81 / 73.7 | 1.6 / 1.6 | -19.2 / -16.9 | -63.4 / -58.4 | 0 / 0 | 5.8 |
| ff_-20_0.88 | 8.72 | 96.7 / 93.7 | -1.84 / -1.84 | -93.2 / -91.7 | -1.6 / -0.161 | 13.9 | 81 / 73.7 | 2.16 / 2.16 | -19.8 / -17.4 | -63.4 / -58.4 | 0 / 0 | 5.8 |
| ff_27_0.72 | 559 | 3.52e+03 / 3.4e+03 | -140 / -140 | -3.25e+03 / -3.23e+03 | -125 / -21.8 | 7.9 | 2.72e+03 / 2.51e+03 | 86.8 / 86.8 | -707 / -649 | -2.09e+03 / -1.95e+03 | 0 / 0 | 3.0 |
| ff_27_0.8 | 559 | 3.5e+03 / 3.38e+03 | -130 / -130 | -3.26e+03 / -3.23e+03 | -116 / -19.4 | 7.8 | 2.72e+03 / 2.51e+03 | 109 / 109 | -729 / -671 | -2.09e+03 / -1.95e+03 | 0 / 0 | 3.0 |
| ff_27_0.88 | 559 | 3.49e+03 / 3.36e+03 | -121 / -121 | -3.26e+03 / -3.23e+03 | -109 / -17.1 | 7.8 | 2.72e+03 / 2.51e+03 | 135 / 135 | -756 / -698 | -2.09e+03 / -1.95e+03 | 0 / 0 | 3.0 |
| ff_110_0.72 | 2.64e+03 | 3.11e+04 / 2.39e+04 | -1.08e+04 / -1.08e+04 | -1.03e+04 / -1.02e+04 | -1e+04 / -2.9e+03 | 14.7 | 8.06e+03 / 7.54e+03 | 7.91e+03 / 7.91e+03 | -8.47e+03 / -8.33e+03 | -7.5e+03 / -7.13e+03 | 0 / 0 | 1.9 |
| ff_110_0.8 | 2.64e+03 | 3.02e+04 / 2.32e+04 | -1.03e+04 / -1.03e+04 | -1.03e+04 / -1.02e+04 | -9.59e+03 / -2.63e+03 | 14.3 | 8.06e+03 / 7.54e+03 | 9.17e+03 / 9.17e+03 | -9.72e+03 / -9.59e+03 | -7.5e+03 / -7.13e+03 | 0 / 0 | 1.9 |
| ff_110_0.88 | 2.64e+03 | 2.92e+04 / 2.24e+04 | -9.8e+03 / -9.8e+03 | -1.03e+04 / -1.02e+04 | -9.16e+03 / -2.36e+03 | 13.9 | 8.06e+03 / 7.54e+03 | 1.06e+04 / 1.06e+04 | -1.11e+04 / -1.1e+04 | -7.5e+03 / -7.13e+03 | 0 / 0 | 1.9 |

The N cell takes 1.9 to 14% of AN's current and nothing from VBULKN. The P cell takes 7.8 to 36%, and more than 15% at tt and ss -20 °C, ss 27 °C and tt 110 °C. At tt 110 °C the two P stacks carry 7 to 8 x IREF each, because the programmed IREF sits low in that row's window while the kit pfet's subthreshold current does not. The five long bias copies of the P cell carry 11 to 27 x IREF together at -20 °C and 6 to 13 x IREF at 27 °C, read as the P cell's current into VSS. The P forward stack also gives 0.2 to 7.4 x IREF into VBULKP at the low operating point, which AP must sink, and the P reverse stack returns a similar current into VDD. Neither effect on the loops has been simulated.

## 5 Hand Check

At tt 27 °C and 0.8 V the P forward divider puts FORWARD at VDD when BULK + (3.3 - BULK) / 28 = 0.8, which gives BULK = (28 x 0.8 - 3.3) / 27 = 0.70741 V, 92.6 mV below VDD. Run B1 gives 92.2 mV below VDD, so the comparator adds 0.4 mV. The N forward divider gives 2 / 9 x 0.8 = 0.1778 V against 0.178 V in run B1.

## 6 Not Run

The following were not run, and each stands open:

- mismatch. The P forward trip rests on the first diode of 28 matching the other 27 and on the comparator's offset, and the band leaves 3.9 mV. With diodes of 0.15 um² the local threshold spread alone is likely to exceed that, so the diodes and the pair need area (diodes of several units each) or a trim before this limit can be relied on.
- leakage of each diode's own n-well to the substrate, which the kit's models do not contain. At 110 °C it draws current from the inner nodes of the stacks and shifts the division.
- the limiters inside AP and AN with their switches, a release from the hold, and any transient or stability run of the loops with them. The amplifiers' slew paths (XSU and XSD in `portil_ap` and `portil_an`) drive the bulk directly, outside the output stage, so switches in the output stage alone will not stop them.
- a device-voltage check, layout, extraction and the fs and sf corners.
