# Replica Loops at Transistor Level

## 1 Design

Each replica loop holds 64 units at VREF with a feed of 64 x IREF and drives the units' bulk. The amplifier compares the replica drain with the drain of a matched array of 64 units that is off and shares the replica's bulk, which is form b of the settle study ("Loop Settling on the Extracted Island", sections 5 and 9). The off array carries the same bulk-to-drain feed-forward as the replica and no gmb, so the error between the two drains loses the right-half-plane zero of the plan's loop (Portil Architecture, section 7.2). The two off arrays sit inside the island beside their replicas (`portil_island`, drains DPREF and DNREF). Every current in the amplifiers is a copy of one bias input of 16 x IREF, so gm, the zero resistor, the slew current and the drain window follow IREF from row to row (DR15).

The cells are listed below. All but the island are SPICE schematics in `designs/abbg` with kit devices only, and none of them is laid out yet.

| Cell | Contents |
|------|----------|
| `portil_loops` | `portil_island` with the replicas, the two off reference arrays and the load cells, one `portil_loop_p`, one `portil_loop_n` and `portil_hold` |
| `portil_loop_p` | `portil_ap` and two 27 x 27 um `cap_mim_m3_1` from VBULKP to the zero node |
| `portil_loop_n` | `portil_an` and two 27 x 27 um `cap_mim_m3_1` from VBULKN to the zero node |
| `portil_ap`, `portil_an` | thick-oxide amplifiers, written by `designs/abbg/amplifier.sh` |
| `portil_limit_p`, `portil_limit_n` | the bulk limits inside each amplifier ("Bulk Limits of the Error Amplifiers", `study/limits/report.md`) |
| `portil_hold` | the enable: bulks held at zero bias while EN is low |

The amplifiers are symmetric OTAs in g5v0d10v5 devices. The PMOS input pair takes its tail from VDDBB, and its currents are mirrored with a gain of 2 to the output through low-voltage cascoded mirrors, whose cascode gates come from long diodes at 16 x IREF. In development runs that are not kept, the PMOS mirror's output conductance put a systematic offset of more than 10 mV on the N loop without the cascodes. AN's NMOS devices have their sources and bodies at VSSBB, and its pull-up path crosses to VDDBB through two cascodes, because across one cascode 5 V of drain voltage raised impact ionisation that added about 13% to that path at 27 °C in a development run that is not kept.

The tail has four units of 16 x IREF, of which 1 + S0 + 2 x S1 are switched on. S1 and S0 are VDD logic, driven like D[4:0], and each is taken to VDDBB by a thick nfet against a weak copy of the bias. The programming table sets the ratio of each amplifier for each process and temperature (DR30), as the highest that keeps 60 degrees on both loops at all three supplies on the extracted island (runs R1 to R4, section 2). The sizes that differ between the two amplifiers are listed below.

| Item | AP | AN |
|------|----|----|
| tail | 1 to 4 x 16 x IREF, from the table | 4 x 16 x IREF at every row |
| zero resistor, linear conductance | 48 x IREF / UT | 160 x IREF / UT |
| reference drain to VREF, linear conductance | 1.6 x IREF / UT | 3.2 x IREF / UT |
| output stage | VSS to VDDBB | VSSBB to VDDBB |

The zero resistor is an nfet_01v8 pseudo-resistor from the capacitor's lower plate to VSS, gated from a diode at 16 x IREF, so its linear conductance is the diode current times the width ratio over UT. Two thin diodes clamp the lower plate to about 0.4 V either way, so that the capacitor recharges through them once the resistor leaves its linear range of a few UT. The reference drain is tied to VREF by a thick nfet pseudo-resistor of about the replica's own output conductance, gated from a diode whose source is at VREF.

The large-signal path has three parts (Portil Architecture, section 4.2).

| Part | Circuit |
|------|---------|
| slew | 32 units of 16 x IREF each way (512 x IREF), a thick pfet copy from VDDBB and a thick nfet copy to the low rail, each switched onto the bulk by a comparator of copies of the pair's currents that trips when one side carries 8 times the other |
| drain window | while either comparator has tripped, thin followers hold each replica and reference drain within about UT asinh(imbalance / 8 x IREF) of VREF: an nfet_01v8 from VDD below VREF and a pfet_01v8_lvt to VSS above it, biased from diodes at 16 x IREF with their sources at VREF. Off, the pfets' gates rise a threshold above VDD, because at ff 110 °C a low-threshold pfet at zero gate drive leaks 3 % of the feed |
| bulk limits | `portil_limit_p` and `portil_limit_n` drive one series switch at the rail end of each drive path, linear and slew alike, so that the output stage stops pulling once its bulk reaches a limit (VBULKP from VDD - 0.100 to VDD - 0.085 V and VDD + 1.70 to VDD + 1.95 V, VBULKN +0.05 to +0.30 V and -1.95 to -1.70 V) |

The comparators' outputs are held within two or three thresholds of their idle rail, so that each turns round in a fraction of the slew time. In the settled loop both comparators are idle, the slew and window devices carry nothing, and the limits' switches are fully on.

While EN (VDD logic) is low, `portil_hold` ties VBULKP to VDD through a thick nfet whose gate comes from a VDD-to-VDDBB level shifter, and ties VBULKN to VSS through a thick pfet whose gate a mirror pulls to VSSBB. With EN high the hold draws no current. The amplifiers are not switched off, because their bias is IREF itself and the hold overrides them.

Runs L1 and L2 (sections 3 to 7) were made on the amplifiers before this revision, which had AP at one tail unit and AN at four, a slew path of two long devices switched straight onto the bulk, no drain window, no limits and the off reference arrays outside the island. Run L3 is on the present design.

## 2 Runs

The runs of this report are listed below. Each was made on 2026-12-22 with ngspice 45, the combined SKY130A models at the process corner of the point, `.option gmin=1e-15`, VDDBB at 3.3 V, VSSBB at -2.5 V and one thread for each ngspice run, seven at a time. Every point takes IREF from the programming table by its process and temperature. The feeds, the bias, VREF, the load cells' inputs and the supplies are ideal bench sources.

| Run | Island | What ran |
|-----|--------|----------|
| L1 | schematic `portil_island`, `portil_prep`, `portil_nrep` | loops and loop benches at 27 points, a 10% feed step at every point, and a release from the hold at 0.8 V |
| L2 | extracted `portil_island`, `portil_prep`, `portil_nrep` of the layouts built from this commit | loops and loop benches at 27 points |
| V1 | L1's tt 27 °C 0.8 V point | the P loop gain by a test voltage in series at the bulk, combined with L1's test current |
| R1 to R4 | extracted island with the reference arrays, amplifiers of this revision with the first P limit cell (run B1 of the limits study) | loops and loop benches at 27 points with AP's bias ratio forced to 1, 2, 3 and 4 and AN's to 4 |
| L3 | extracted `portil_island` with the reference arrays, `portil_prep` and `portil_nrep` of the layouts built from this commit, with the present amplifiers and limits | loops and loop benches, a release from the hold and a 10% feed step at all 27 points, each transient at most 2 ms |

The commands were `make`, then `tclsh study/loops/run.tcl build/loops/l1 designs/abbg/portil_island.spice designs/abbg/portil_prep.spice designs/abbg/portil_nrep.spice` for L1, and `tclsh study/loops/run.tcl build/loops/l2 build/extracted/portil_island.spice build/extracted/portil_prep.spice build/extracted/portil_nrep.spice --no-transients` for L2. V1 is `tclsh study/loops/run.tcl --voltage build/loops/l1/tt_27_0.8`. R1 to R4 were `tclsh study/loops/run.tcl build/loops/scanN ISLAND PREP NREP --ratios N 4 --no-transients` with the extracted netlists of L2's command, and L3 was `tclsh study/loops/run.tcl build/loops/l3 build/extracted/portil_island.spice build/extracted/portil_prep.spice build/extracted/portil_nrep.spice --releases 2e-3`, seven points at a time. The cold tolerance check of section 10 was `tclsh study/loops/run.tcl --tolerance` on L3's six points at tt and ss -20 °C. The driver (`run.tcl`) runs the two benches' own code (`benches/replica.tcl`) at each point and writes `summary.txt` and `tables.md` into the run folder, which are not committed. In L2 the off reference arrays are the extracted `portil_prep` and `portil_nrep` on their own, because the island's layout does not hold them yet, and the amplifiers, capacitors and hold are schematics.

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

## 8 Run L3: Operating Point and Margins

Run L3 closes the loops on the extracted island of this revision, whose reference arrays sit beside their replicas, with the present amplifiers and limits as schematics. Each amplifier's bias ratio comes from the programming table. The ratios were chosen from runs R1 to R4 as the highest that keeps 60 degrees on both loops at all three supplies of the row, and single points with the present P limit cell checked the choice where it was close (tt -20 °C 0.72 V at ratio 2 gave 58.8 degrees, ff -20 °C 0.72 V at ratio 4 gave 62.8). They are listed below.

| Row (process, °C) | -20 | 27 | 110 |
|-------------------|-----|----|-----|
| tt | 1 | 2 | 4 |
| ss | 1 | 1 | 1 |
| ff | 4 | 4 | 4 |

AN runs at ratio 4 at every row, where its margin is 67 degrees or more. At ss -20 °C 0.72 V no ratio keeps 60 degrees on the P loop: ratio 1 gives 59.3. The operating point and loop gain of both loops at every point are listed below, in the form of section 3.

| Point | Vout error (mV) | inv_1 (%) | inv_4 (%) | VDD (uA) | VDDBB (uA) | VSSBB (uA) | VBULKP (V) | VBULKN (V) | Junction (%) | P fc (Hz) | P pm | N fc (Hz) | N pm | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_-20_0.72 | -1.17 | 0.17 | 0.17 | 0.0001 | 0.0005 | 0.0004 | 0.659 | -0.632 | 0.010 | 92.81 | 78.5 | 137.5 | 77.4 | none |
| tt_-20_0.8 | -1.30 | 0.23 | 0.23 | 0.0001 | 0.0005 | 0.0004 | 0.924 | -0.994 | 0.018 | 80.08 | 82.5 | 99.06 | 82.9 | none |
| tt_-20_0.88 | -1.73 | 0.34 | 0.34 | 0.0001 | 0.0005 | 0.0004 | 1.223 | -1.524 | 0.051 | 68.82 | 85.7 | 58.93 | 88.2 | none |
| tt_27_0.72 | -0.24 | 0.02 | 0.01 | 0.0074 | 0.0441 | 0.0311 | 0.669 | -0.295 | 0.005 | 1.362e+04 | 63.6 | 1.231e+04 | 68.8 | none |
| tt_27_0.8 | -0.24 | 0.01 | 0.02 | 0.0074 | 0.0440 | 0.0310 | 0.940 | -0.558 | 0.002 | 1.227e+04 | 69.1 | 1.002e+04 | 73.8 | none |
| tt_27_0.88 | -0.28 | 0.02 | 0.03 | 0.0074 | 0.0440 | 0.0309 | 1.243 | -0.902 | 0.002 | 1.097e+04 | 74.5 | 7497 | 79.5 | none |
| tt_110_0.72 | 3.52 | 0.07 | 0.51 | 0.0617 | 0.4174 | 0.2448 | 1.405 | -0.589 | 0.778 | 1.309e+05 | 63.3 | 5.412e+04 | 78.7 | none |
| tt_110_0.8 | 3.27 | 0.09 | 0.52 | 0.0628 | 0.4166 | 0.2443 | 1.760 | -0.927 | 0.778 | 1.24e+05 | 67.0 | 4.128e+04 | 82.7 | none |
| tt_110_0.88 | 2.81 | 0.16 | 0.59 | 0.0641 | 0.4159 | 0.2437 | 2.143 | -1.386 | 0.778 | 1.172e+05 | 70.5 | 2.811e+04 | 86.5 | none |
| ss_-20_0.72 | -7.71 | 0.88 | 0.87 | 0.0000 | 0.0001 | 0.0000 | 0.653 | -0.765 | 0.110 | 13.2 | 59.3 | 14.15 | 76.4 | p_margin_deg |
| ss_-20_0.8 | -8.87 | 1.03 | 1.03 | 0.0000 | 0.0001 | 0.0000 | 0.891 | -1.122 | 0.134 | 12.05 | 63.0 | 10.49 | 81.4 | none |
| ss_-20_0.88 | -11.48 | 1.41 | 1.41 | 0.0000 | 0.0001 | 0.0000 | 1.156 | -1.614 | 0.403 | 10.93 | 66.8 | 6.816 | 86.0 | inv1_vout_error_mv |
| ss_27_0.72 | -0.35 | 0.08 | 0.06 | 0.0009 | 0.0053 | 0.0041 | 0.663 | -0.456 | 0.052 | 1087 | 62.3 | 1599 | 69.4 | none |
| ss_27_0.8 | -0.32 | 0.03 | 0.04 | 0.0009 | 0.0053 | 0.0041 | 0.908 | -0.730 | 0.012 | 993.6 | 65.6 | 1307 | 74.6 | none |
| ss_27_0.88 | -0.40 | 0.05 | 0.05 | 0.0009 | 0.0053 | 0.0041 | 1.178 | -1.081 | 0.015 | 902.2 | 68.9 | 994.6 | 80.2 | none |
| ss_110_0.72 | 4.27 | -0.06 | 0.36 | 0.0598 | 0.3126 | 0.2450 | 0.924 | -0.325 | 0.774 | 3.783e+04 | 74.0 | 7.58e+04 | 67.2 | none |
| ss_110_0.8 | 4.04 | -0.07 | 0.35 | 0.0602 | 0.3121 | 0.2446 | 1.206 | -0.570 | 0.779 | 3.458e+04 | 76.7 | 6.435e+04 | 71.7 | none |
| ss_110_0.88 | 3.72 | -0.04 | 0.38 | 0.0606 | 0.3117 | 0.2441 | 1.513 | -0.872 | 0.779 | 3.156e+04 | 79.0 | 5.206e+04 | 76.5 | none |
| ff_-20_0.72 | -0.51 | 0.00 | 0.00 | 0.0010 | 0.0077 | 0.0045 | 0.670 | -0.475 | 0.001 | 4039 | 62.8 | 1725 | 76.6 | none |
| ff_-20_0.8 | -0.50 | 0.03 | 0.03 | 0.0010 | 0.0077 | 0.0045 | 0.984 | -0.825 | 0.002 | 3579 | 71.3 | 1224 | 81.5 | none |
| ff_-20_0.88 | -0.57 | 0.09 | 0.09 | 0.0010 | 0.0077 | 0.0045 | 1.346 | -1.383 | 0.005 | 3127 | 80.2 | 657.2 | 87.8 | none |
| ff_27_0.72 | -0.20 | 0.00 | 0.00 | 0.0677 | 0.4607 | 0.2745 | 0.683 | -0.124 | 0.000 | 1.714e+05 | 73.1 | 1.029e+05 | 72.9 | none |
| ff_27_0.8 | -0.19 | 0.01 | 0.01 | 0.0678 | 0.4600 | 0.2739 | 1.003 | -0.367 | 0.000 | 1.502e+05 | 81.7 | 8.627e+04 | 75.5 | none |
| ff_27_0.88 | -0.18 | 0.02 | 0.02 | 0.0679 | 0.4592 | 0.2733 | 1.365 | -0.685 | 0.000 | 1.298e+05 | 90.1 | 6.816e+04 | 78.6 | none |
| ff_110_0.72 | 1.04 | 0.18 | 0.27 | 0.3321 | 2.1294 | 1.2622 | 1.632 | -0.416 | 0.146 | 3.876e+05 | 105.3 | 2.57e+05 | 83.4 | none |
| ff_110_0.8 | 1.07 | 0.15 | 0.23 | 0.3360 | 2.1263 | 1.2601 | 2.041 | -0.742 | 0.146 | 3.443e+05 | 109.0 | 1.94e+05 | 85.6 | none |
| ff_110_0.88 | 0.99 | 0.17 | 0.26 | 0.3404 | 2.1232 | 1.2577 | 2.475 | -1.219 | 0.146 | 3.094e+05 | 111.6 | 1.235e+05 | 88.7 | none |

Points met: 25 of 27. Whole rows met: 8 of 9.

Against run L2, the output error stays within 1.2 mV at every point but ss -20 °C, the P crossover rises 2 to 7 times where the ratio went up (tt 27 °C from 5.6 to 13.6 kHz at 0.72 V), and the ss -20 °C 0.72 V P margin falls from 63.1 to 59.3 degrees, with the reference array now carrying the island's own wiring. At 0.72 V every P loop settles 37 to 67 mV below VDD, at least 8 mV above VDD - 0.075 V and 24 to 57 mV above the forward limit's trip (DR33). The supply currents include the limits, whose share the limits study gives.

## 9 Run L3: Release and Step

At every point EN was taken high at 1% of the run with both bulks held at zero bias, and in a second run both feeds were raised by 10% at 1% of the run. The final value of each bulk is the closed-loop operating point with EN high or with the stepped feeds, solved after the transient from the loops bench's bulks. A settle time is the later time after which the bulk stays within 1% of its largest distance from that value. Each run ends at the lesser of 2 ms and 40 linear estimates, and "unsettled" means that a bulk was still outside its band at the end of its run. The feeds fall to nothing within a few UT of the rails.

| Point | Step P (us) | Step N (us) | Linear (us) | Release P (us) | Release N (us) | Peak P (nA) | Peak N (nA) |
|---|---|---|---|---|---|---|---|
| tt_-20_0.72 | unsettled | unsettled | 8574 | unsettled | unsettled | 1.023 | 2.302 |
| tt_-20_0.8 | unsettled | unsettled | 9937 | unsettled | unsettled | 5.464 | 1.182 |
| tt_-20_0.88 | unsettled | unsettled | 13500.0 | unsettled | unsettled | 20.04 | 4.376 |
| tt_27_0.72 | 117.4 | 36.29 | 64.63 | 133.4 | 52.14 | 7.148 | 47.9 |
| tt_27_0.8 | 126.4 | 56.43 | 79.44 | 211.1 | 76.64 | 26.65 | 50.22 |
| tt_27_0.88 | 136.4 | 88.64 | 106.2 | 369.5 | 112.2 | 27.55 | 54.15 |
| tt_110_0.72 | 20.49 | 11.98 | 14.7 | 58.65 | 9.348 | 158.7 | 384.5 |
| tt_110_0.8 | 21.31 | 16.63 | 19.28 | 65.28 | 11.02 | 157.4 | 389.1 |
| tt_110_0.88 | 22.56 | 25.21 | 28.31 | 72.73 | 22.03 | 158.6 | 390.8 |
| ss_-20_0.72 | unsettled | unsettled | 60280.0 | unsettled | unsettled | 0.4551 | 0.223 |
| ss_-20_0.8 | unsettled | unsettled | 75850.0 | unsettled | unsettled | 1.452 | 0.4692 |
| ss_-20_0.88 | unsettled | unsettled | 116700.0 | unsettled | unsettled | 11.38 | 3.01 |
| ss_27_0.72 | 905.5 | 307.8 | 731.8 | 922.6 | 542.2 | 0.7705 | 7.484 |
| ss_27_0.8 | 951.6 | 464.1 | 800.9 | 1682 | 753.5 | 7.776 | 8.423 |
| ss_27_0.88 | 997.2 | 671.8 | 882.1 | unsettled | 882 | 17.55 | 9.39 |
| ss_110_0.72 | 23.29 | 5.22 | 21.04 | 43.37 | 14.28 | 92.6 | 441.2 |
| ss_110_0.8 | 24.84 | 8.225 | 23.02 | 61.22 | 48.96 | 107 | 448.7 |
| ss_110_0.88 | 26.88 | 11.98 | 25.21 | 78.15 | 55.41 | 108.8 | 452 |
| ff_-20_0.72 | unsettled | unsettled | 461.2 | 1083 | 306.1 | 2.311 | 7.266 |
| ff_-20_0.8 | unsettled | unsettled | 650.4 | unsettled | unsettled | 20.65 | 8.561 |
| ff_-20_0.88 | 1053 | 1097 | 1211 | unsettled | 1156 | 23.66 | 11.75 |
| ff_27_0.72 | 17.86 | 6.422 | 7.733 | 14.96 | 4.216 | 54.68 | 368.3 |
| ff_27_0.8 | 19.53 | 7.409 | 9.224 | 31.14 | 5.975 | 163.2 | 383.8 |
| ff_27_0.88 | 21.33 | 9.715 | 11.67 | 53.61 | 9.125 | 175.8 | 393 |
| ff_110_0.72 | 6.614 | 2.792 | 3.097 | 14.59 | 2.902 | 784.8 | 1741 |
| ff_110_0.8 | 6.744 | 3.744 | 4.103 | 15.89 | 4.333 | 788.4 | 1782 |
| ff_110_0.88 | 6.906 | 5.802 | 6.441 | 17.26 | 6.296 | 790.8 | 1803 |

| Point | Mode | Length (us) | Over P (mV) | Passes P | Over N (mV) | Passes N | VBULKP (V) | VBULKN (V) | DP (V) | DN (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_-20_0.72 | release | 2000 | 0.0 | 0 | 0.0 | 0 | 0.669 to 0.720 | -0.324 to 0.005 | 0.306 to 0.329 | 0.213 to 0.269 |
| tt_-20_0.72 | step | 2000 | 24.3 | 1 | 75.7 | 1 | 0.308 to 0.365 | -0.086 to 0.014 | 0.669 to 0.699 | 0.001 to 0.203 |
| tt_-20_0.8 | release | 2000 | 0.0 | 0 | 0.0 | 0 | 0.791 to 0.822 | -0.324 to 0.003 | 0.454 to 0.466 | 0.220 to 0.273 |
| tt_-20_0.8 | step | 2000 | 0.0 | 0 | 118.8 | 1 | 0.375 to 0.431 | -0.086 to 0.050 | 0.760 to 0.786 | 0.000 to 0.201 |
| tt_-20_0.88 | release | 2000 | 0.0 | 0 | 0.0 | 0 | 0.871 to 0.907 | -0.324 to 0.003 | 0.553 to 0.563 | 0.224 to 0.280 |
| tt_-20_0.88 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 1.216 to 1.223 | -1.524 to -1.503 | 0.401 to 0.441 | 0.436 to 0.462 |
| tt_27_0.72 | release | 2000 | 2.4 | 3 | 50.1 | 1 | 0.667 to 0.720 | -0.345 to 0.000 | 0.311 to 0.367 | 0.242 to 0.409 |
| tt_27_0.72 | step | 2000 | 0.0 | 0 | 0.1 | 0 | 0.655 to 0.669 | -0.295 to -0.276 | 0.324 to 0.360 | 0.360 to 0.389 |
| tt_27_0.8 | release | 2000 | 0.0 | 0 | 59.9 | 1 | 0.793 to 0.940 | -0.618 to 0.000 | 0.400 to 0.490 | 0.244 to 0.454 |
| tt_27_0.8 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 0.924 to 0.940 | -0.558 to -0.535 | 0.362 to 0.400 | 0.400 to 0.431 |
| tt_27_0.88 | release | 2000 | 40.1 | 2 | 56.5 | 1 | 0.874 to 1.283 | -0.959 to 0.000 | 0.394 to 0.597 | 0.245 to 0.476 |
| tt_27_0.88 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 1.225 to 1.243 | -0.902 to -0.872 | 0.401 to 0.440 | 0.440 to 0.472 |
| tt_110_0.72 | release | 1000 | 0.0 | 0 | 41.6 | 1 | 0.715 to 1.405 | -0.631 to -0.002 | 0.368 to 0.622 | 0.177 to 0.366 |
| tt_110_0.72 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 1.380 to 1.405 | -0.589 to -0.560 | 0.336 to 0.375 | 0.355 to 0.393 |
| tt_110_0.8 | release | 1000 | 0.0 | 0 | 37.9 | 1 | 0.795 to 1.760 | -0.965 to -0.002 | 0.410 to 0.730 | 0.176 to 0.400 |
| tt_110_0.8 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 1.732 to 1.760 | -0.927 to -0.890 | 0.374 to 0.415 | 0.395 to 0.433 |
| tt_110_0.88 | release | 1132 | 0.0 | 0 | 5.5 | 0 | 0.875 to 2.143 | -1.392 to -0.002 | 0.454 to 0.834 | 0.171 to 0.434 |
| tt_110_0.88 | step | 1132 | 0.0 | 0 | 0.0 | 0 | 2.113 to 2.143 | -1.386 to -1.335 | 0.413 to 0.455 | 0.434 to 0.474 |
| ss_-20_0.72 | release | 2000 | 0.0 | 0 | 0.0 | 0 | 0.712 to 0.720 | -0.015 to 0.006 | 0.301 to 0.304 | 0.187 to 0.190 |
| ss_-20_0.72 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 0.652 to 0.653 | -0.765 to -0.763 | 0.348 to 0.358 | 0.346 to 0.358 |
| ss_-20_0.8 | release | 2000 | 0.0 | 0 | 0.0 | 0 | 0.790 to 0.800 | -0.068 to 0.003 | 0.463 to 0.470 | 0.196 to 0.209 |
| ss_-20_0.8 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 0.379 to 0.448 | 0.011 to 0.038 | 0.773 to 0.796 | 0.000 to 0.000 |
| ss_-20_0.88 | release | 2000 | 0.0 | 0 | 0.0 | 0 | 0.870 to 0.880 | -0.067 to 0.003 | 0.560 to 0.566 | 0.202 to 0.216 |
| ss_-20_0.88 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 0.454 to 0.516 | 0.045 to 0.070 | 0.858 to 0.878 | 0.000 to 0.000 |
| ss_27_0.72 | release | 2000 | 3.4 | 3 | 87.3 | 1 | 0.660 to 0.720 | -0.543 to 0.001 | 0.299 to 0.368 | 0.212 to 0.454 |
| ss_27_0.72 | step | 2000 | 0.7 | 2 | 0.0 | 0 | 0.651 to 0.663 | -0.456 to -0.437 | 0.310 to 0.360 | 0.359 to 0.388 |
| ss_27_0.8 | release | 2000 | 26.1 | 2 | 94.2 | 1 | 0.789 to 0.934 | -0.825 to 0.002 | 0.360 to 0.511 | 0.217 to 0.485 |
| ss_27_0.8 | step | 2000 | 0.5 | 2 | 0.0 | 0 | 0.894 to 0.908 | -0.730 to -0.707 | 0.348 to 0.400 | 0.399 to 0.429 |
| ss_27_0.88 | release | 2000 | 22.4 | 2 | 95.1 | 1 | 0.869 to 1.200 | -1.176 to 0.002 | 0.408 to 0.779 | 0.220 to 0.509 |
| ss_27_0.88 | step | 2000 | 0.3 | 2 | 0.0 | 0 | 1.162 to 1.178 | -1.081 to -1.051 | 0.386 to 0.440 | 0.439 to 0.470 |
| ss_110_0.72 | release | 1000 | 199.3 | 2 | 85.1 | 1 | 0.716 to 1.123 | -0.410 to -0.003 | 0.185 to 0.634 | 0.207 to 0.432 |
| ss_110_0.72 | step | 1000 | 0.0 | 0 | 0.1 | 0 | 0.904 to 0.924 | -0.325 to -0.302 | 0.314 to 0.379 | 0.354 to 0.393 |
| ss_110_0.8 | release | 1000 | 172.4 | 4 | 105.6 | 2 | 0.795 to 1.378 | -0.675 to -0.003 | 0.260 to 0.760 | 0.207 to 0.479 |
| ss_110_0.8 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 1.184 to 1.206 | -0.570 to -0.543 | 0.351 to 0.419 | 0.395 to 0.434 |
| ss_110_0.88 | release | 1009 | 146.2 | 4 | 122.8 | 2 | 0.875 to 1.659 | -0.995 to -0.003 | 0.315 to 0.843 | 0.205 to 0.521 |
| ss_110_0.88 | step | 1009 | 0.0 | 0 | 0.0 | 0 | 1.488 to 1.513 | -0.872 to -0.839 | 0.389 to 0.459 | 0.435 to 0.475 |
| ff_-20_0.72 | release | 2000 | 4.7 | 3 | 7.8 | 1 | 0.665 to 0.720 | -0.483 to 0.003 | 0.323 to 0.370 | 0.239 to 0.365 |
| ff_-20_0.72 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 0.656 to 0.670 | -0.475 to -0.455 | 0.340 to 0.359 | 0.359 to 0.385 |
| ff_-20_0.8 | release | 2000 | 0.0 | 0 | 803.6 | 1 | 0.794 to 0.983 | -0.826 to 0.002 | 0.401 to 0.472 | 0.244 to 0.404 |
| ff_-20_0.8 | step | 2000 | 0.0 | 0 | 778.1 | 1 | 0.386 to 0.948 | -0.797 to 0.022 | 0.427 to 0.798 | 0.001 to 0.402 |
| ff_-20_0.88 | release | 2000 | 0.0 | 0 | 0.0 | 0 | 0.875 to 1.330 | -1.383 to 0.003 | 0.458 to 0.570 | 0.245 to 0.440 |
| ff_-20_0.88 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 1.327 to 1.346 | -1.383 to -1.336 | 0.419 to 0.440 | 0.439 to 0.467 |
| ff_27_0.72 | release | 1000 | 5.0 | 2 | 24.0 | 1 | 0.678 to 0.720 | -0.148 to -0.002 | 0.281 to 0.360 | 0.280 to 0.379 |
| ff_27_0.72 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 0.665 to 0.683 | -0.124 to -0.106 | 0.336 to 0.360 | 0.360 to 0.388 |
| ff_27_0.8 | release | 1000 | 0.0 | 0 | 24.7 | 1 | 0.795 to 1.003 | -0.392 to -0.002 | 0.391 to 0.496 | 0.273 to 0.414 |
| ff_27_0.8 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 0.981 to 1.003 | -0.367 to -0.345 | 0.375 to 0.400 | 0.400 to 0.431 |
| ff_27_0.88 | release | 1000 | 0.0 | 0 | 29.6 | 1 | 0.875 to 1.365 | -0.715 to -0.002 | 0.434 to 0.612 | 0.269 to 0.457 |
| ff_27_0.88 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 1.340 to 1.365 | -0.685 to -0.656 | 0.414 to 0.440 | 0.440 to 0.474 |
| ff_110_0.72 | release | 1000 | 0.0 | 0 | 0.4 | 0 | 0.718 to 1.632 | -0.416 to -0.009 | 0.363 to 0.663 | 0.215 to 0.359 |
| ff_110_0.72 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 1.600 to 1.632 | -0.416 to -0.387 | 0.334 to 0.363 | 0.359 to 0.395 |
| ff_110_0.8 | release | 1000 | 0.0 | 0 | 0.1 | 0 | 0.798 to 2.041 | -0.742 to -0.009 | 0.403 to 0.765 | 0.204 to 0.400 |
| ff_110_0.8 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 2.008 to 2.041 | -0.742 to -0.703 | 0.373 to 0.403 | 0.399 to 0.438 |
| ff_110_0.88 | release | 1000 | 0.0 | 0 | 0.0 | 0 | 0.878 to 2.475 | -1.219 to -0.009 | 0.443 to 0.857 | 0.191 to 0.439 |
| ff_110_0.88 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 2.439 to 2.475 | -1.219 to -1.162 | 0.413 to 0.443 | 0.439 to 0.479 |


The warm rows are compared below with run L1's step at 0.88 V (section 5, amplifiers before this revision) and with the settle study's form b (Portil Architecture, section 7.2), as the slowest of the three supplies in L3.

| Row (process, °C) | Step P / N, L1 (us) | Step P / N, L3 (us) | Release P / N, L3 (us) | Form b P / N (us) |
|---|---|---|---|---|
| tt 27 | 211 / 101 | 136 / 89 | 370 / 112 | 34 / 47 |
| tt 110 | 47 / 25 | 23 / 25 | 73 / 22 | 3.6 / 7.4 |
| ss 110 | 29 / 14 | 27 / 12 | 78 / 55 | 4.6 / 2.9 |
| ff 27 | 48 / 11 | 21 / 9.7 | 54 / 9.1 | 8.9 / 4.8 |
| ff 110 | 17 / 5.6 | 6.9 / 5.8 | 17 / 6.3 | 2.0 / 1.7 |

Every release keeps both bulks inside the body range of Portil Architecture, section 3: VBULKP stays between VDD - 0.055 V (tt 27 °C 0.72 V) and 2.475 V, VBULKN between -1.392 V and +0.006 V, and DP and DN between 0.185 and 0.857 V. The slew path drives 27 and 54 nA at tt 27 °C and 0.79 and 1.8 uA at ff 110 °C. Both bulks pass their final value at most once by more than 1% of the travel at 17 of the 27 releases. The others are listed below with the bulk that passes more often.

| Point | Bulk | Passes | Overshoot (mV) |
|---|---|---|---|
| tt 27 °C 0.72 V | VBULKP | 3 | 2.4 |
| tt 27 °C 0.88 V | VBULKP | 2 | 40.1 |
| ss 27 °C 0.72, 0.8, 0.88 V | VBULKP | 3, 2, 2 | 3.4, 26.1, 22.4 |
| ss 110 °C 0.72, 0.8, 0.88 V | VBULKP, VBULKN | 2 to 4 | 146 to 199 (P) |
| ff -20 °C 0.72 V | VBULKP | 3 | 4.7 |
| ff 27 °C 0.72 V | VBULKP | 2 | 5.0 |

At 0.72 V the P travel is only 37 to 67 mV, so 1% is 0.4 to 0.7 mV, and a second pass of 2 to 5 mV counts. The large ones are ss 110 °C, where the P loop runs at ratio 1 and its slew current of 512 x IREF overshoots by up to 0.2 V before the drain turns round, and tt 27 °C 0.88 V. The steps pass at most once at the warm rows.

Of the five rows that architecture 7.2 expects to reach 100 us, ff 110 °C, ff 27 °C, ss 110 °C and tt 110 °C settle from release and step within 100 us at every supply, with the loops alone and ideal feeds. tt 27 °C does not: its P step takes 117 to 136 us and its release 133 to 370 us, and the N release 112 us at 0.88 V. The cause is the P loop's gain. At the ratio of 2 that keeps 60 degrees at 0.72 V its crossover is 11 to 14 kHz, so five time constants are already 65 to 106 us (the linear column), and a ratio of 3 leaves 50 to 60 degrees. The release adds the approach: at 0.88 V the P bulk travels 363 mV, and its slew stops and starts as the drain window holds the error near the comparator's threshold. This stays open in `signoff/pending` as `portil:review:p_loop_speed` and `portil:review:large_signal`.

Five step runs are not valid. At tt -20 °C 0.72 and 0.8 V, ss -20 °C 0.8 and 0.88 V and ff -20 °C 0.8 V the transient's own operating point, solved at reltol 3e-4, fell back to a pseudo-transient and started the step from a false state with VBULKP at 0.31 to 0.52 V (the VBULKP column). The releases start from the hold and are not affected. The loops bench's operating point, at the default tolerance, converged at every point.

## 10 The Cold Rows

Architecture 7.2 expects tt, ss and ff -20 °C and ss 27 °C to miss 100 us. The drain window of this revision holds each replica and reference drain near VREF during the hold as well as while the bulk slews (in L3 the P drain sits 0 to 0.17 V from VREF during the hold), which is one of the measures named there, although it was built against the warm rows' ringing. L3's releases at those rows are therefore recorded as the second attempt at the four settle rows: tt and ss -20 °C had not settled at the end of 2 ms at any supply, ff -20 °C settled in 1083 us (P) and 306 us (N) at 0.72 V and not at all within 2 ms at 0.8 V, and ss 27 °C took 923 to 1682 us and did not settle within 2 ms at 0.88 V (P).

The cold operating points were solved again at abstol 1e-16 (DR24). The inv_1 output moved by at most 28 uV (ss -20 °C 0.88 V; 18 uV at ss -20 °C 0.72 V, at most 1 uV at tt -20 °C), so no row's verdict depends on the tolerance.

## 11 Not Covered

The following were not run or not built:
- No layout of the loops exists. L3 closes the loops on the extracted island with schematic amplifiers, limits, capacitors and hold.
- Mismatch, the IREF chain and the start-up circuit, and the specification's op and startup benches, which come with the IREF chain and the start-up issues. The feeds and the bias are ideal sources that stop at the rails.
- The bias selection's level shifters were run only at their programmed states, not switched during a run.
- Runs L1 and L2 were not repeated on this revision, and the window and settle studies were not run again on the new island (their decks tie the reference drains to VREF).
