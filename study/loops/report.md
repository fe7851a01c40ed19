# Replica Loops at Transistor Level

## 1 Design

Each replica loop holds 64 units at VREF with a feed of 64 x IREF and drives the units' bulk. The amplifier compares the replica drain with the drain of a matched array of 64 units that is off and shares the replica's bulk, which is form b of the settle study ("Loop Settling on the Extracted Island", sections 5 and 9). The off array carries the same bulk-to-drain feed-forward as the replica and no gmb, so the error between the two drains loses the right-half-plane zero of the plan's loop (Portil Architecture, section 7.2). Every current in the amplifiers is a copy of one bias input of 16 x IREF, so gm and the zero resistor follow IREF from row to row (DR15).

The cells are listed below. All are SPICE schematics in `designs/abbg` with kit devices only, and none is laid out yet.

| Cell | Contents |
|------|----------|
| `portil_loops` | `portil_island`, one `portil_loop_p`, one `portil_loop_n` and `portil_hold` |
| `portil_loop_p` | `portil_ap`, an off `portil_prep` (gate and source at VDD) on VBULKP, two 27 x 27 um `cap_mim_m3_1` from VBULKP to the zero node |
| `portil_loop_n` | `portil_an`, an off `portil_nrep` (gate and source at VSS) on VBULKN, two 27 x 27 um `cap_mim_m3_1` from VBULKN to the zero node |
| `portil_ap`, `portil_an` | thick-oxide amplifiers, written by `designs/abbg/amplifier.sh` |
| `portil_hold` | the enable: bulks held at zero bias while EN is low |

The amplifiers are symmetric OTAs in g5v0d10v5 devices. The PMOS input pair takes its tail from VDDBB, and its currents are mirrored with a gain of 2 to the output through low-voltage cascoded mirrors, whose cascode gates come from long diodes at 16 x IREF. In development runs that are not kept, the PMOS mirror's output conductance put a systematic offset of more than 10 mV on the N loop without the cascodes. AN's NMOS devices have their sources and bodies at VSSBB, and its pull-up path crosses to VDDBB through two cascodes, because across one cascode 5 V of drain voltage raised impact ionisation that added about 13% to that path at 27 °C in a development run that is not kept. The sizes that differ between the two amplifiers are listed below.

| Item | AP | AN |
|------|----|----|
| tail | 1 x 16 x IREF | 4 x 16 x IREF |
| gm, weak inversion | about 2 x 8 x IREF / (n UT) | about 2 x 32 x IREF / (n UT) |
| zero resistor, linear conductance | 48 x IREF / UT | 160 x IREF / UT |
| reference drain to VREF, linear conductance | 1.6 x IREF / UT | 3.2 x IREF / UT |
| output stage | VSS to VDDBB | VSSBB to VDDBB |

The zero resistor is an nfet_01v8 pseudo-resistor from the capacitor's lower plate to VSS, gated from a diode at 16 x IREF, so its linear conductance is the diode current times the width ratio over UT. Two thin diodes clamp the lower plate to about 0.4 V either way, so that the capacitor recharges through them once the resistor leaves its linear range of a few UT. The reference drain is tied to VREF by a thick nfet pseudo-resistor of about the replica's own output conductance, gated from a diode whose source is at VREF. AP has a quarter of AN's gm and three times its zero resistance, because on the extracted island the first P amplifier, with AN's sizes, kept only 49 to 59 degrees at ss 27 °C, ss 110 °C and tt -20 °C 0.72 V (run E1, section 2).

A separate slew path turns on when the input pair is steered by more than 8 to 1. Two current comparators compare copies of the pair's currents and switch a long thick PMOS from VDDBB or a long thick NMOS to the low rail onto the bulk. In the settled loop both are off.

While EN (VDD logic) is low, `portil_hold` ties VBULKP to VDD through a thick nfet whose gate comes from a VDD-to-VDDBB level shifter, and ties VBULKN to VSS through a thick pfet whose gate a mirror pulls to VSSBB. With EN high the hold draws no current. The amplifiers are not switched off, because their bias is IREF itself and the hold overrides them.

The outputs are not clamped to the body range of Portil Architecture section 3. A diode string cannot hold VDD + 1.95 V over the temperature range without leaking at the operating points of the hot rows, and no reference for an active clamp exists on the chip. The output stages alone bound VBULKP between VSS and VDDBB and VBULKN between VSSBB and the replicas' junctions. This stands in `signoff/pending` as `portil:cell:bulk_clamp`.

## 2 Runs

The runs of this report are listed below. Each was made on 2026-12-22 with ngspice 45, the combined SKY130A models at the process corner of the point, `.option gmin=1e-15`, VDDBB at 3.3 V, VSSBB at -2.5 V and one thread for each ngspice run, seven at a time. Every point takes IREF from the programming table by its process and temperature. The feeds, the bias, VREF, the load cells' inputs and the supplies are ideal bench sources.

| Run | Island | What ran |
|-----|--------|----------|
| L1 | schematic `portil_island`, `portil_prep`, `portil_nrep` | loops and loop benches at 27 points, a 10% feed step at every point, and a release from the hold at 0.8 V |
| L2 | extracted `portil_island`, `portil_prep`, `portil_nrep` of the layouts built from this commit | loops and loop benches at 27 points |
| V1 | L1's tt 27 °C 0.8 V point | the P loop gain by a test voltage in series at the bulk, combined with L1's test current |

The commands were `make`, then `tclsh study/loops/run.tcl build/loops/l1 designs/abbg/portil_island.spice designs/abbg/portil_prep.spice designs/abbg/portil_nrep.spice` for L1, and `tclsh study/loops/run.tcl build/loops/l2 build/extracted/portil_island.spice build/extracted/portil_prep.spice build/extracted/portil_nrep.spice --no-transients` for L2. V1 is `tclsh study/loops/run.tcl --voltage build/loops/l1/tt_27_0.8`. The driver (`run.tcl`) runs the two benches' own code (`benches/replica.tcl`) at each point and writes `summary.txt` and `tables.md` into the run folder, which are not committed. In L2 the off reference arrays are the extracted `portil_prep` and `portil_nrep` on their own, because the island's layout does not hold them yet, and the amplifiers, capacitors and hold are schematics.

In L1 every step run was limited to 40 linear estimates or 50 ms, whichever is shorter, because at 50 ms a bulk misses the 100 us of the settle rows by 500 times. The steps at tt -20 °C 0.8 and 0.88 V and ff -20 °C 0.8 V were stopped after 20 minutes of simulation, and those points and ss -20 °C 0.8 and 0.88 V were then run again through the same driver without transients, so those five points have bench figures and no step or release.

Two earlier runs on the first sizes, where AP had AN's tail and zero resistor, are kept only for what they showed. Run E0 was L1's driver on the schematic, stopped after 8 points, and gave the P steps of 43 to 51 us at tt 27 °C quoted in section 5. Run E1 was L2's command on those sizes, and gave P margins of 49 to 59 degrees at ss 27 °C, ss 110 °C and tt -20 °C 0.72 V. The present AP came from a scan of four of E1's points with edited copies of `portil_ap` (tail 1, 2 or 4 units, zero resistor 3, 5 or 10 units), in which only a tail of one unit with three resistor units kept 60 degrees at ss 27 °C 0.72 V (66.0 degrees).

In CI, `signoff run` runs both benches on the schematic at the nine process and temperature points, each at 0.72, 0.8 and 0.88 V, and holds the project's rows `loop_margin_*` (60 degrees or more on both loops), `loops_vout_*`, `loops_inv1_*` and `loops_inv4_*` (the specification's limits, on the loops alone with ideal feeds) to them.

## 3 Figures at the 27 Points

The operating point and the loop gain of both loops at every point are listed below, first on the schematic island (run L1) and then on the extracted island (run L2). Each table is the `tables.md` that the driver writes for its run (for L1 by its `--tables` mode from the 27 points' results, with the two misses at ss -20 °C 0.8 and 0.88 V given in words), naming the misses against the specification's limits (10 mV, 10% and 15%) and the project's 60 degrees. The supply currents are those of the loops alone: VDD without the load cells, and VDDBB and VSSBB each on its own, so the current from VDDBB into VSSBB appears in both. The junction column is the inv_1 PMOS source junction's share of the inv_1 supply current (DR7, DR9).

| Point | Vout error (mV) | inv_1 (%) | inv_4 (%) | VDD (uA) | VDDBB (uA) | VSSBB (uA) | VBULKP (V) | VBULKN (V) | Junction (%) | P fc (Hz) | P pm | N fc (Hz) | N pm | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_-20_0.72 | -7.03 | 10.72 | 10.72 | 0.0001 | 0.0003 | 0.0002 | 0.661 | -0.630 | 10.261 | 84.7 | 119.8 | 179.7 | 102.0 | inv1_current_error_pct |
| tt_-20_0.8 | 5.52 | 1.42 | 1.42 | 0.0000 | 0.0004 | 0.0002 | 0.918 | -0.992 | 1.455 | 154.4 | 107.9 | 116.8 | 100.2 | none |
| tt_-20_0.88 | 4.49 | 1.76 | 1.76 | 0.0000 | 0.0003 | 0.0002 | 1.217 | -1.520 | 1.501 | 115.5 | 112.8 | 65.64 | 97.0 | none |
| tt_27_0.72 | -0.29 | 0.08 | 0.08 | 0.0039 | 0.0307 | 0.0181 | 0.669 | -0.295 | 0.062 | 1.029e+04 | 103.4 | 1.879e+04 | 97.5 | none |
| tt_27_0.8 | -0.20 | 0.02 | 0.02 | 0.0039 | 0.0306 | 0.0181 | 0.940 | -0.558 | 0.016 | 8115 | 106.8 | 1.346e+04 | 99.1 | none |
| tt_27_0.88 | -0.24 | 0.03 | 0.03 | 0.0039 | 0.0306 | 0.0180 | 1.243 | -0.902 | 0.017 | 6546 | 108.2 | 9078 | 98.5 | none |
| tt_110_0.72 | -0.21 | 0.05 | 0.05 | 0.0347 | 0.2470 | 0.1439 | 1.409 | -0.590 | 0.002 | 2.656e+04 | 106.1 | 6.761e+04 | 99.0 | none |
| tt_110_0.8 | -0.23 | 0.03 | 0.03 | 0.0351 | 0.2466 | 0.1437 | 1.764 | -0.929 | 0.002 | 2.398e+04 | 105.4 | 4.852e+04 | 97.8 | none |
| tt_110_0.88 | -0.33 | 0.05 | 0.05 | 0.0356 | 0.2463 | 0.1434 | 2.147 | -1.389 | 0.002 | 2.19e+04 | 104.7 | 3.168e+04 | 96.0 | none |
| ss_-20_0.72 | 42.06 | 316.57 | 316.57 | 0.0000 | 0.0000 | 0.0000 | 0.636 | -0.769 | 73.170 | 53.81 | -33.6 | 15.25 | 98.2 | inv1_vout_error_mv, inv1_current_error_pct, inv4_current_error_pct, p_margin_deg |
| ss_-20_0.8 | 225.48 | 87.41 | 87.41 | 0.0000 | 0.0000 | 0.0000 | 0.789 | -1.127 | 3.767 | no single crossing | no single crossing | 10.47 | 97.1 | p_margin_deg has no single crossing |
| ss_-20_0.88 | 419.72 | 228.90 | 228.90 | 0.0000 | 0.0000 | 0.0000 | 0.878 | -1.618 | 0.307 | no single crossing | no single crossing | 6.479 | 95.1 | p_margin_deg has no single crossing |
| ss_27_0.72 | -0.91 | 0.58 | 0.58 | 0.0005 | 0.0040 | 0.0024 | 0.664 | -0.456 | 0.596 | 2580 | 77.2 | 2452 | 98.9 | none |
| ss_27_0.8 | -0.25 | 0.01 | 0.01 | 0.0005 | 0.0040 | 0.0024 | 0.908 | -0.730 | 0.125 | 2333 | 82.3 | 1757 | 100.3 | none |
| ss_27_0.88 | -0.37 | 0.02 | 0.02 | 0.0005 | 0.0040 | 0.0024 | 1.178 | -1.081 | 0.132 | 2042 | 89.2 | 1207 | 99.5 | none |
| ss_110_0.72 | -0.20 | 0.04 | 0.04 | 0.0324 | 0.2452 | 0.1444 | 0.926 | -0.325 | 0.002 | 7.401e+04 | 95.2 | 1.174e+05 | 96.0 | none |
| ss_110_0.8 | -0.20 | 0.02 | 0.02 | 0.0325 | 0.2448 | 0.1441 | 1.208 | -0.570 | 0.002 | 6.361e+04 | 99.6 | 8.926e+04 | 97.9 | none |
| ss_110_0.88 | -0.22 | 0.02 | 0.02 | 0.0326 | 0.2444 | 0.1438 | 1.515 | -0.873 | 0.002 | 5.443e+04 | 102.7 | 6.577e+04 | 98.2 | none |
| ff_-20_0.72 | -0.64 | 0.65 | 0.65 | 0.0006 | 0.0044 | 0.0026 | 0.670 | -0.475 | 0.600 | 635.7 | 110.5 | 2273 | 101.0 | none |
| ff_-20_0.8 | 0.31 | 0.19 | 0.19 | 0.0006 | 0.0044 | 0.0026 | 0.983 | -0.825 | 0.116 | 517.6 | 106.9 | 1456 | 99.2 | none |
| ff_-20_0.88 | 0.15 | 0.27 | 0.27 | 0.0006 | 0.0044 | 0.0026 | 1.345 | -1.382 | 0.120 | 427.5 | 104.8 | 730.7 | 95.9 | none |
| ff_27_0.72 | -0.18 | 0.02 | 0.02 | 0.0359 | 0.2722 | 0.1602 | 0.683 | -0.124 | 0.004 | 2.687e+04 | 105.2 | 1.468e+05 | 98.9 | none |
| ff_27_0.8 | -0.17 | 0.02 | 0.02 | 0.0360 | 0.2718 | 0.1599 | 1.003 | -0.367 | 0.002 | 2.241e+04 | 103.4 | 1.135e+05 | 99.0 | none |
| ff_27_0.88 | -0.17 | 0.02 | 0.02 | 0.0360 | 0.2713 | 0.1596 | 1.365 | -0.685 | 0.002 | 1.927e+04 | 102.0 | 8.338e+04 | 98.1 | none |
| ff_110_0.72 | -0.14 | 0.08 | 0.08 | 0.1811 | 1.2740 | 0.7446 | 1.634 | -0.416 | 0.000 | 5.713e+04 | 100.6 | 3.101e+05 | 100.5 | none |
| ff_110_0.8 | -0.13 | 0.04 | 0.04 | 0.1833 | 1.2723 | 0.7434 | 2.043 | -0.742 | 0.000 | 5.384e+04 | 100.1 | 2.241e+05 | 98.4 | none |
| ff_110_0.88 | -0.16 | 0.04 | 0.04 | 0.1858 | 1.2707 | 0.7423 | 2.477 | -1.220 | 0.000 | 5.126e+04 | 99.6 | 1.38e+05 | 96.0 | none |

On the schematic (run L1), points met: 23 of 27. Whole rows met: 7 of 9.

| Point | Vout error (mV) | inv_1 (%) | inv_4 (%) | VDD (uA) | VDDBB (uA) | VSSBB (uA) | VBULKP (V) | VBULKN (V) | Junction (%) | P fc (Hz) | P pm | N fc (Hz) | N pm | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_-20_0.72 | -1.14 | 0.18 | 0.18 | 0.0000 | 0.0004 | 0.0002 | 0.659 | -0.632 | 0.010 | 107 | 82.6 | 147.8 | 83.7 | none |
| tt_-20_0.8 | -1.27 | 0.23 | 0.23 | 0.0000 | 0.0004 | 0.0002 | 0.924 | -0.994 | 0.018 | 91.28 | 87.2 | 104.4 | 88.0 | none |
| tt_-20_0.88 | -1.66 | 0.34 | 0.34 | 0.0000 | 0.0003 | 0.0002 | 1.223 | -1.524 | 0.051 | 77.34 | 90.7 | 61.09 | 91.3 | none |
| tt_27_0.72 | -0.25 | 0.02 | 0.02 | 0.0039 | 0.0307 | 0.0181 | 0.669 | -0.295 | 0.005 | 6508 | 85.1 | 1.363e+04 | 76.1 | none |
| tt_27_0.8 | -0.25 | 0.02 | 0.02 | 0.0039 | 0.0306 | 0.0181 | 0.940 | -0.558 | 0.002 | 5604 | 88.5 | 1.088e+04 | 80.6 | none |
| tt_27_0.88 | -0.29 | 0.03 | 0.03 | 0.0039 | 0.0306 | 0.0180 | 1.243 | -0.902 | 0.002 | 4840 | 90.9 | 7970 | 85.2 | none |
| tt_110_0.72 | 5.23 | 0.44 | 0.88 | 0.0339 | 0.2473 | 0.1440 | 1.404 | -0.589 | 0.776 | 2.163e+04 | 95.8 | 5.787e+04 | 84.5 | none |
| tt_110_0.8 | 4.92 | 0.46 | 0.90 | 0.0344 | 0.2469 | 0.1438 | 1.759 | -0.927 | 0.776 | 1.978e+04 | 96.0 | 4.351e+04 | 87.4 | none |
| tt_110_0.88 | 4.39 | 0.54 | 0.96 | 0.0349 | 0.2465 | 0.1435 | 2.141 | -1.386 | 0.775 | 1.824e+04 | 96.1 | 2.928e+04 | 89.8 | none |
| ss_-20_0.72 | -7.43 | 0.96 | 0.96 | 0.0000 | 0.0000 | 0.0000 | 0.653 | -0.765 | 0.110 | 14.88 | 63.1 | 15.16 | 82.5 | none |
| ss_-20_0.8 | -8.33 | 1.15 | 1.15 | 0.0000 | 0.0000 | 0.0000 | 0.891 | -1.122 | 0.134 | 13.58 | 67.1 | 11.08 | 86.4 | none |
| ss_-20_0.88 | -10.26 | 1.56 | 1.56 | 0.0000 | 0.0000 | 0.0000 | 1.156 | -1.615 | 0.402 | 12.3 | 71.3 | 7.123 | 89.4 | inv1_vout_error_mv |
| ss_27_0.72 | -0.44 | 0.07 | 0.05 | 0.0005 | 0.0040 | 0.0024 | 0.663 | -0.456 | 0.052 | 1257 | 66.0 | 1751 | 76.3 | none |
| ss_27_0.8 | -0.41 | 0.03 | 0.03 | 0.0005 | 0.0040 | 0.0024 | 0.908 | -0.730 | 0.012 | 1146 | 69.8 | 1409 | 81.0 | none |
| ss_27_0.88 | -0.50 | 0.04 | 0.04 | 0.0005 | 0.0040 | 0.0024 | 1.178 | -1.081 | 0.015 | 1037 | 73.4 | 1054 | 85.6 | none |
| ss_110_0.72 | 4.08 | -0.07 | 0.35 | 0.0316 | 0.2454 | 0.1445 | 0.924 | -0.325 | 0.774 | 4.315e+04 | 78.3 | 8.331e+04 | 74.0 | none |
| ss_110_0.8 | 3.83 | -0.08 | 0.34 | 0.0317 | 0.2451 | 0.1442 | 1.206 | -0.570 | 0.780 | 3.922e+04 | 81.2 | 6.982e+04 | 78.1 | none |
| ss_110_0.88 | 3.51 | -0.06 | 0.36 | 0.0318 | 0.2447 | 0.1440 | 1.513 | -0.872 | 0.779 | 3.556e+04 | 83.8 | 5.566e+04 | 82.3 | none |
| ff_-20_0.72 | -0.35 | 0.05 | 0.05 | 0.0006 | 0.0044 | 0.0026 | 0.670 | -0.475 | 0.001 | 544.9 | 100.3 | 1873 | 83.5 | none |
| ff_-20_0.8 | -0.35 | 0.07 | 0.07 | 0.0006 | 0.0044 | 0.0026 | 0.984 | -0.825 | 0.002 | 444.4 | 100.0 | 1296 | 87.0 | none |
| ff_-20_0.88 | -0.45 | 0.12 | 0.12 | 0.0006 | 0.0044 | 0.0026 | 1.346 | -1.383 | 0.005 | 371.3 | 99.4 | 682 | 90.9 | none |
| ff_27_0.72 | -0.18 | 0.02 | 0.02 | 0.0359 | 0.2722 | 0.1602 | 0.683 | -0.124 | 0.000 | 2.284e+04 | 98.3 | 1.14e+05 | 80.1 | none |
| ff_27_0.8 | -0.18 | 0.01 | 0.01 | 0.0360 | 0.2718 | 0.1599 | 1.003 | -0.367 | 0.000 | 1.937e+04 | 98.0 | 9.391e+04 | 82.2 | none |
| ff_27_0.88 | -0.18 | 0.02 | 0.02 | 0.0360 | 0.2713 | 0.1596 | 1.365 | -0.685 | 0.000 | 1.677e+04 | 97.6 | 7.285e+04 | 84.6 | none |
| ff_110_0.72 | 1.29 | 0.28 | 0.36 | 0.1804 | 1.2742 | 0.7447 | 1.631 | -0.416 | 0.146 | 4.986e+04 | 97.7 | 2.746e+05 | 88.9 | none |
| ff_110_0.8 | 1.31 | 0.23 | 0.32 | 0.1825 | 1.2726 | 0.7435 | 2.041 | -0.741 | 0.146 | 4.709e+04 | 97.4 | 2.044e+05 | 89.9 | none |
| ff_110_0.88 | 1.21 | 0.25 | 0.34 | 0.1850 | 1.2709 | 0.7424 | 2.474 | -1.219 | 0.146 | 4.49e+04 | 97.1 | 1.287e+05 | 91.5 | none |

On the extracted island (run L2), points met: 26 of 27. Whole rows met: 8 of 9.

A whole row is one process corner and temperature at all three supplies, as the specification's rows are. The largest supply currents are at ff 110 °C, where both amplifiers draw 1.27 uA from VDDBB together, of which 0.74 uA returns through VSSBB, and the replicas and reference arrays 0.19 uA from VDD.

## 4 Misses and Their Causes

The points that miss a limit are listed below with their cause.

| Run | Point | Figure | Cause |
|-----|-------|--------|-------|
| L1 | ss -20 °C, all three supplies | output error +42 to +420 mV, inv_1 current +88 to +317%, P margin -33.6 degrees at 0.72 V and no single crossing at 0.8 and 0.88 V | The P loop does not regulate. The off reference array's drain junctions pass more current into DPREF than its pseudo-resistor can carry (1.6 x 0.068 pA), so DPREF and with it DP rise toward VDD. A sweep of the schematic array alone at tt -20 °C, from a scratch deck that is not kept, gave 0.67 pA from its drain for any gate voltage from 0.6 to 0.8 V. |
| L1 | tt -20 °C 0.72 V | inv_1 current +10.7% | VBULKP settles 59 mV below VDD, and on the schematic the inv_1 PMOS source junction then carries 10.3% of the inv_1 supply current, which the replica loop does not see (DR7). On the extracted island the share at this point is 0.01% and the current error 0.18%. |
| L2 | ss -20 °C 0.88 V | output error -10.26 mV | At 0.068 pA a unit the reference arrays' leakage moves DPREF 10.7 mV above VREF and DNREF 14.4 mV below it, and the amplifiers' own offsets are 3.5 and -6.1 mV at this current. |

The schematic and the extracted island differ most at -20 °C, where the currents are a few femtoamperes a unit and the junction terms of the two netlists decide. The binding rows of the specification are measured on extracted layout, so run L2 is the nearer guide to them, and CI, which holds the loops on the schematic until `portil_loops` is laid out, keeps the ss -20 °C rows and the tt -20 °C inv_1 row open in `signoff/pending`.

## 5 Margin and Step at the Ends of Each Row

This section closes case 3 of the second plan review. In the settle study's AC runs on the extracted island (run S7), gmb/gds is highest at 0.72 V and lowest at 0.88 V in every row and for both loops. The table below gives the phase margin at 0.72 V from both runs, and the settle time of the 10% feed step at 0.88 V from run L1 beside the settle study's step in form b with ideal transconductors (its section 7). A step time is the later time after which the bulk stays within 1% of its largest distance from its final value, the final value coming from a second operating point with the stepped feeds. Empty cells are steps that were not run (section 2).

| Row (process, °C) | P pm L1 | N pm L1 | P pm L2 | N pm L2 | Step P L1 (us) | Step N L1 (us) | Step P S7 (us) | Step N S7 (us) |
|---|---|---|---|---|---|---|---|---|
| tt -20 | 119.8 | 102.0 | 82.6 | 83.7 | | | 3613 | 7437 |
| tt 27 | 103.4 | 97.5 | 85.1 | 76.1 | 211.2 | 100.6 | 34.4 | 47.3 |
| tt 110 | 106.1 | 99.0 | 95.8 | 84.5 | 46.5 | 25.4 | 3.63 | 7.42 |
| ss -20 | -33.6 | 98.2 | 63.1 | 82.5 | | | 2023000 | not settled |
| ss 27 | 77.2 | 98.9 | 66.0 | 76.3 | 1100 | 770 | 209 | 374 |
| ss 110 | 95.2 | 96.0 | 78.3 | 74.0 | 28.6 | 14.3 | 4.63 | 2.90 |
| ff -20 | 110.5 | 101.0 | 100.3 | 83.5 | 2234 | 1079 | 577 | 653 |
| ff 27 | 105.2 | 98.9 | 98.3 | 80.1 | 47.8 | 10.9 | 8.87 | 4.79 |
| ff 110 | 100.6 | 100.5 | 97.7 | 88.9 | 16.9 | 5.6 | 2.04 | 1.72 |

On the extracted island the transistor-level loops keep 63 degrees or more at the highest gmb/gds of every row, as the settle study's form b kept 62, and they settle 2 to 13 times more slowly. Three things account for it. The amplifiers' gm is lower than form b's 68 x 64 x IREF: AN's is about 28 x 64 x IREF and AP's a quarter of that. The zero resistor is a pseudo-resistor with a linear range of a few UT, so a step of tens of millivolts charges the capacitor through it at a limited current. The amplifiers add their own poles. At tt 27 °C the P loop's step grew from 43 to 51 us with AP at AN's sizes to 176 to 211 us with the present AP, which was the price of 60 degrees on the extracted island at ss 27 and 110 °C (runs E0 and E1). In L2 the reference arrays are extracted on their own, without the replica's DP wiring (27.2 fF, 4.4 fF of it to VBULKP), so part of the feed-forward is not cancelled there, and a reference array drawn inside the island beside the replica may allow AP's gm back. That is open in `signoff/pending` as `portil:review:p_loop_speed`.

## 6 Checks of the Figures

The loop bench breaks each loop at its bulk with a test current, and takes the loop gain as minus the amplifier's share of that current over the bulk network's. That holds only while the amplifier's output impedance is far above the bulk network's. Run V1 drove the same point (tt 27 °C 0.8 V, P loop, schematic) with a test voltage in series between the amplifier and the bulk, and combined the two return ratios into the loop gain without either one's approximation, T = (Ti Tv - 1) / (Ti + Tv + 2). The loop bench gave 8115 Hz and 106.80 degrees, the combination 8112 Hz and 106.66 degrees. The combination itself is tested against a loop gain worked out from the two return ratios (`tests/loops.test`).

The loops bench's figures are arithmetic on the operating point, tested against values worked out from a known row (`tests/replica.test`). The step times use the settle study's measurement, which that study compared with a hand calculation, and sit beside its figures in section 5.

## 7 Release From the Hold and Slew

At 0.8 V of each row, EN was taken high at 1% of the run with both bulks held at zero bias, and the time for each bulk to settle within 1% of its largest distance from the closed-loop operating point was read, with the largest current that each amplifier drove into its bulk after the edge. The figures are listed below from run L1.

| Row (process, °C) | Release P (us) | Release N (us) | Peak P (nA) | Peak N (nA) |
|---|---|---|---|---|
| tt 27 | 703 | 280.9 | 3150 | 1811 |
| tt 110 | 114.4 | 35.0 | 2644 | 1623 |
| ss 27 | 4467 | not settled | 2781 | 1467 |
| ss 110 | 124.2 | 31.6 | 2345 | 1352 |
| ff 27 | 101.0 | 26.8 | 3555 | 2541 |
| ff 110 | 2.19 | 4.23 | 3038 | 2107 |

The slew path gives 1.3 to 3.6 uA, well above the 100 nA asked of it, and carries each bulk most of the way within microseconds. With no clamp it also overshoots past the body range: VBULKP reaches 3.30 V and VBULKN -2.50 V at tt and ss 27 °C, and VBULKN -1.66 V at tt 110 °C, so the clamps are needed before the start-up design (DR19). The release time is then set by the linear loop and by the zero resistor's limited current into the capacitor. The rows at -20 °C were not released, and ss 27 °C's N bulk had not settled at the end of its 18 ms run. These are not the specification's settle figure, which the startup bench measures on the whole generator from power-up, but they show that the loops alone, released from zero bias with ideal feeds, meet 100 us only at ff 110 °C.

## 8 Not Covered

The following were not run or not built:
- No layout of the loops exists. L2 closes the loops on the extracted island with schematic amplifiers, capacitors and hold, and with reference arrays extracted on their own.
- The outputs are not clamped to the body range (section 1), and the hold was run only as the start of the release runs.
- Mismatch, the IREF chain and the start-up circuit, and the specification's op and startup benches, which come with the IREF chain.
- The steps at tt -20 °C 0.8 and 0.88 V, ss -20 °C 0.8 and 0.88 V and ff -20 °C 0.8 V, stopped or not started for time (section 2), and the releases at -20 °C.
