# Replica Loops at Transistor Level

## 1 Design

Each replica loop holds 64 units at VREF with a feed of 64 x IREF and drives the units' bulk. The amplifier compares the replica drain with the drain of a matched array of 64 units that is off and shares the replica's bulk, which is form b of the settle study ("Loop Settling on the Extracted Island", sections 5 and 9). The off array carries the same bulk-to-drain feed-forward as the replica and no gmb, so the error between the two drains loses the right-half-plane zero of the plan's loop (Portil Architecture, section 7.2). The two off arrays sit inside the island beside their replicas (`portil_island`, drains DPREF and DNREF). Every current in the amplifiers is a copy of one bias input of 16 x IREF, so gm, the zero resistor, the slew current and the drain window follow IREF from row to row (DR15).

The cells are listed below. All but the island are SPICE schematics in `designs/abbg` with kit devices only, and none of them is laid out yet.

| Cell | Contents |
|------|----------|
| `portil_loops` | `portil_island` with the replicas, the two off reference arrays and the load cells, one `portil_loop_p`, one `portil_loop_n` and `portil_hold` |
| `portil_loop_p` | `portil_ap` and two 27 x 27 um `cap_mim_m3_1` from VBULKP to the zero node |
| `portil_loop_n` | `portil_an` and one 27 x 27 um `cap_mim_m3_1` from VBULKN to the zero node |
| `portil_ap`, `portil_an` | thick-oxide amplifiers, written by `designs/abbg/amplifier.sh` |
| `portil_limit_p`, `portil_limit_n` | the bulk limits inside each amplifier ("Bulk Limits of the Error Amplifiers", `study/limits/report.md`) |
| `portil_hold` | the enable: bulks held at zero bias while EN is low |

The amplifiers are symmetric OTAs in g5v0d10v5 devices. The PMOS input pair takes its tail from VDDBB, and its currents are mirrored with a gain of 2 to the output through low-voltage cascoded mirrors of two and four units (W 1 um, L 2 um), whose cascode gates come from long diodes at 16 x IREF. In development runs that are not kept, the PMOS mirror's output conductance put a systematic offset of more than 10 mV on the N loop without the cascodes. AN's NMOS devices have their sources and bodies at VSSBB, and its pull-up path crosses to VDDBB through two cascodes, because across one cascode 5 V of drain voltage raised impact ionisation that added about 13% to that path at 27 °C in a development run that is not kept.

The tail has four units of 16 x IREF, of which 1 + S0 + 2 x S1 are switched on. S1 and S0 are VDD logic, driven like D[4:0], and each is taken to VDDBB by a thick nfet against a weak copy of the bias. The programming table sets the ratio of each amplifier for each process and temperature (DR30), as the highest that keeps 60 degrees on both loops at all three supplies on the extracted island (runs R1 to R4, section 2). The sizes that differ between the two amplifiers are listed below.

| Item | AP | AN |
|------|----|----|
| tail | 1 to 4 x 16 x IREF, from the table | 4 x 16 x IREF at every row |
| zero resistor, linear conductance | 40 x ratio x IREF / UT | 20 x ratio x IREF / UT (80 x IREF / UT) |
| reference drain to VREF, linear conductance | 2.0 x IREF / UT | 4.0 x IREF / UT |
| bulk capacitor | 2.9 pF | 1.45 pF |
| output stage | VSS to VDDBB | VSSBB to VDDBB |

The zero resistor is an nfet_01v8 pseudo-resistor from the capacitor's lower plate to VSS, gated from diodes that take a copy of the tail's selection (1 + S0 + 2 x S1 units of 16 x IREF), so its linear conductance is the diode current times the width ratio over UT and the compensation zero moves with gm from row to row. Two thin diodes clamp the lower plate to about 0.4 V either way, so that the capacitor recharges through them once the resistor leaves its linear range of a few UT. The reference drain is tied to VREF by a thick nfet pseudo-resistor nearer the replica's own output conductance than before (on the P side 4.13 against 6.16 nS at tt 27 °C 0.8 V, section 11), gated from diodes whose source is at VREF, so that the reference drain recovers from the slew with nearer the replica drain's time constant.

The large-signal path has three parts (Portil Architecture, section 4.2).

| Part | Circuit |
|------|---------|
| slew | 32 units of 16 x IREF each way (512 x IREF), a thick pfet copy from VDDBB and a thick nfet copy to the low rail, each switched onto the bulk by a comparator of copies of the pair's currents that trips when one side carries 8 times the other. The comparator that watches D1 takes two units there against a quarter-unit copy (W 1 um, L 8 um) of the other side, so that D1 carries 10 gates in AP and 12 in AN |
| drain window | while either comparator has tripped, thin followers hold each replica and reference drain within about UT asinh(imbalance / 8 x IREF) of VREF: an nfet_01v8 from VDD below VREF and a pfet_01v8_lvt to VSS above it, biased from diodes at 16 x IREF with their sources at VREF. Off, the pfets' gates rise a threshold above VDD, because at ff 110 °C a low-threshold pfet at zero gate drive leaks 3 % of the feed |
| bulk limits | `portil_limit_p` and `portil_limit_n` drive one series switch at the rail end of each drive path, linear and slew alike, so that the output stage stops pulling once its bulk reaches a limit (VBULKP from VDD - 0.100 to VDD - 0.085 V and VDD + 1.70 to VDD + 1.95 V, VBULKN +0.05 to +0.30 V and -1.95 to -1.70 V) |

The comparators' outputs are held within two or three thresholds of their idle rail, so that each turns round in a fraction of the slew time. In the settled loop both comparators are idle, the slew and window devices carry nothing, and the limits' switches are fully on.

While EN (VDD logic) is low, `portil_hold` ties VBULKP to VDD through a thick nfet whose gate comes from a VDD-to-VDDBB level shifter, and ties VBULKN to VSS through a thick pfet whose gate a mirror pulls to VSSBB. With EN high the hold draws no current. The amplifiers are not switched off, because their bias is IREF itself and the hold overrides them.

Runs L1 and L2 (sections 3 to 7) were made on the amplifiers before the large-signal revision, which had AP at one tail unit and AN at four, a slew path of two long devices switched straight onto the bulk, no drain window, no limits and the off reference arrays outside the island. Run L3 (sections 8 to 10) is on that revision. The present sizes come from the typical-row revision of section 11, which cut the gates on D1 and D2 to half (loads of four and mirrors of eight units before, and 16 comparator units on D1), set the zero resistor from the tail's selection (48 x IREF / UT in AP and 160 x IREF / UT in AN before), raised the reference drains' conductance (1.6 and 3.2 x IREF / UT before, 2.0 and 4.0 now) and halved the N bulk capacitor. Run L4 (section 12) is on the present design.

## 2 Runs

The runs of this report are listed below. Each was made on 2026-12-22 with ngspice 45, the combined SKY130A models at the process corner of the point, `.option gmin=1e-15`, VDDBB at 3.3 V, VSSBB at -2.5 V and one thread for each ngspice run, seven at a time. Every point takes IREF from the programming table by its process and temperature. The feeds, the bias, VREF, the load cells' inputs and the supplies are ideal bench sources.

| Run | Island | What ran |
|-----|--------|----------|
| L1 | schematic `portil_island`, `portil_prep`, `portil_nrep` | loops and loop benches at 27 points, a 10% feed step at every point, and a release from the hold at 0.8 V |
| L2 | extracted `portil_island`, `portil_prep`, `portil_nrep` of the layouts built from this commit | loops and loop benches at 27 points |
| V1 | L1's tt 27 °C 0.8 V point | the P loop gain by a test voltage in series at the bulk, combined with L1's test current |
| R1 to R4 | extracted island with the reference arrays, amplifiers of this revision with the first P limit cell (run B1 of the limits study) | loops and loop benches at 27 points with AP's bias ratio forced to 1, 2, 3 and 4 and AN's to 4 |
| L3 | extracted `portil_island` with the reference arrays, `portil_prep` and `portil_nrep` of the layouts built from this commit, with the amplifiers of the large-signal revision and the limits of run B2 | loops and loop benches, a release from the hold and a 10% feed step at all 27 points, each transient at most 2 ms |
| A1 to A4 | L3's extracted island and amplifiers, tt 27 °C at 0.72, 0.8 and 0.88 V; A1 to A3 also on the present amplifiers | drain admittance, loop gains with ideal transconductors, amplifier phase, internal nodes of L3's release and step (section 11) |
| V1 to V9 | L3's extracted island, tt 27 °C, amplifiers edited from L3's | scratch variants of the typical-row revision, loops and loop benches, release and step (section 11) |
| L4 | the extracted island of L3, with the present amplifiers, the present `portil_loop_n` and the limits of run B2 | as L3, with the drain window's current at the operating point, the reference drains after each release and the device-voltage check on every transient (section 12) |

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

## 11 What Sets the Typical Row

At tt 27 °C run L3 stepped in 117 to 136 us (P) and released in 133 to 370 us, against the 60 and 80 us that the row needs of the loops (Portil Architecture, section 4.2). Four runs were made on L3's design to find why, at tt 27 °C on L3's extracted island with the loops driver's own decks. Runs A1 to A3 were repeated on the present amplifiers. The decks of these runs were written by scratch scripts outside the repository, which are not committed, and the figures below cannot be rerun from it.

| Run | What it measures |
|-----|------------------|
| A1 | each drain's capacitance as the AC admittance of DP, DPREF, DN and DNREF at 10 kHz at the loops bench's operating point, with both bulks held at AC ground by 1 F, split by detaching in turn the window followers, the rest of the amplifier input and the hold (each through a 1 GH inductor, so that the operating point stays) and by deleting the extracted wiring capacitors of the four drains. The feed device is the chain's (four nfet_01v8 W 1 um L 4 um for DP, four pfet_01v8_lvt W 2 um L 4 um for DN) at 64 x IREF on nodes of its own |
| A2 | the loop gain with each amplifier replaced by an ideal transconductor of the same gm, output conductance, zero resistor and reference resistor (their small-signal values at the operating point), broken at its control through a 1e15 H and 1 F pair so that the operating point stays closed; then the same with the drains' wiring deleted, and with a further -18 fF (P) or -14.6 fF (N) on each drain, half the units' share |
| A3 | each amplifier's transconductance from IN to BULK and the voltage at D1, from 100 Hz to 1 MHz, with the bulk, IN and REF held at their operating points |
| A4 | L3's release at 0.8 V with the zero node, the window's bias nodes KL, KU and E and the comparator outputs written out, and L3's 10% step with E and the comparator outputs |

The drain capacitances of run A1 at 0.8 V are listed below in fF. The pole is the node's conductance over its capacitance, with the chain's feed device in brackets.

| Node | Total | Units | Wiring | Window | Rest of amplifier | Hold | Conductance (nS) | Pole (kHz) | Feed device |
|------|-------|-------|--------|--------|-------------------|------|------------------|------------|-------------|
| DP | 72.2 | 35.9 | 27.2 | 5.1 | 4.0 | 0.0 | 6.16 | 13.6 (14.3) | 2.8 fF, 0.55 nS |
| DPREF | 74.6 | 35.8 | 27.2 | 5.1 | 6.4 | 0.2 | 3.34 | 7.1 | none |
| DN | 63.0 | 29.2 | 24.7 | 5.1 | 4.0 | 0.0 | 7.95 | 20.1 (21.0) | 1.9 fF, 0.60 nS |
| DNREF | 64.6 | 29.2 | 24.7 | 5.1 | 5.5 | 0.2 | 6.61 | 16.3 | none |

At 0.72 and 0.88 V the units give 38.3 and 33.8 fF on DP and 31.0 and 27.5 fF on DN. The other parts move by less than 0.5 fF, and the P drain pole lies at 13.4 and 13.8 kHz. The units and the wiring (10.9 fF of it to VDD and 11.8 fF to VREF on DP) make 87% of each drain. The reference drains carry the same units and wiring, but in L3 the P reference's pseudo-resistor gave it 3.34 nS against the replica's 6.16 nS, so DPREF recovered with twice DP's time constant.

The loop gains of run A2 are listed below as crossover and margin, with the gain above 300 kHz.

| Supply (V) | Loop | As built | Ideal transconductor | Wiring deleted | Half the units also | Plateau as built, ideal (dB) |
|------------|------|----------|----------------------|----------------|---------------------|------------------------------|
| 0.72 | P | 13.6 kHz, 63.6° | 19.6 kHz, 86.6° | 27.3 kHz, 91.7° | 37.8 kHz, 101.2° | -37.5, -53.6 |
| 0.8 | P | 12.3 kHz, 69.1° | 17.7 kHz, 90.7° | 25.1 kHz, 96.7° | 35.1 kHz, 107.6° | -37.3, -54.2 |
| 0.88 | P | 11.0 kHz, 74.5° | 15.9 kHz, 94.9° | 22.7 kHz, 102.1° | 31.7 kHz, 114.8° | -37.2, -54.7 |
| 0.72 | N | 12.3 kHz, 68.8° | 14.5 kHz, 91.8° | 17.1 kHz, 105.8° | 18.9 kHz, 117.3° | -33.7, -48.1 |
| 0.8 | N | 10.0 kHz, 73.8° | 11.4 kHz, 93.7° | 12.5 kHz, 105.6° | 13.0 kHz, 114.1° | -33.5, -49.3 |
| 0.88 | N | 7.5 kHz, 79.5° | 8.2 kHz, 95.2° | 8.5 kHz, 103.7° | 8.6 kHz, 109.1° | -33.2, -50.9 |

The amplifiers, not the drains, set L3's margin and crossover. With an ideal transconductor of the same gm the P loop crosses 1.4 times higher with 20 to 23 degrees more margin, and in run A3 AP's transconductance lags 23.4 degrees at 12.6 kHz (AN 17.2), because D1 reaches -45 degrees at 22 kHz (AN 28 kHz). D1 carried the gates of 30 units in AP and 46 in AN: the load, the output mirror, and 16 comparator units (and 16 more in AN for the window's decision). The -37.5 dB plateau is the amplifier's own feed-through as well, since the ideal transconductor leaves -54 dB. The residual zero that it implies lies near 0.9 MHz, 70 times the crossover, so it does not bind. Less drain capacitance would raise the P crossover by 1.4 to 2 times with more margin, but only once the amplifier is faster.

The step's 1% time comes from the compensation zero. In run A4 the 10% step leaves E at its idle rail and every comparator output within 10 mV of VDDBB, so the drain window takes no part and the step is linear. L3's zero resistor was 110 nS at tt 27 °C (A2, the pseudo-resistor's conductance at the operating point), which against 2.9 pF puts the zero at 6.0 kHz, half the crossover. The loop then has a closed-loop pole near the zero whose residue decays with about twice R x C. In L3's release the zero node, pushed to 88 mV by the slew current through R, decays from 28 to 5.6 mV between 120 and 200 us after the edge (a time constant of about 50 us). With a zero resistor of 3.3 times the conductance (variant V1), the step settles in 60.7 us.

The release's tail is the reference drain's return and the window's slow turn-off. In run A4 the window stays on until about 110 us, because E falls through its weak pull-down over 60 us. KL, the gate of the nfet followers, is left charged at 0.65 V once the window's sources switch off and decays only through its own diode, logarithmically (0.80 V at the edge, 0.61 V at 200 us, 0.54 V at 1 ms), so the follower keeps lifting DPREF: DPREF lies 10 to 13 mV above VREF from 80 to 150 us and within 1 mV of it only at 250 us. With DPREF's conductance at half DP's, the same follower current lifts the reference drain twice as far as the replica drain. And the slew current through the zero resistor leaves the bulk pulled back by the zero node's voltage when the slew ends: in variant V8 at 0.88 V VBULKP comes within 25 mV of its final value at 80 us, then falls back 20 mV while the zero node discharges, before it settles at 130 us.

The scratch variants that led to the present amplifiers are listed below. Each is L3's amplifiers with the changes named and the changes of the rows above it, run at tt 27 °C with the loops driver on L3's extracted island, with the ratio given for P and 4 for N. None is kept. Times are P / N in us, margins P / N in degrees, and each cell gives 0.72, 0.8 and 0.88 V.

| Variant | Change | Ratio P | Margin | 10% step | Release |
|---------|--------|---------|--------|----------|---------|
| L3 | as built | 2 | 63.6, 69.1, 74.5 / 68.8, 73.8, 79.5 | 117, 126, 136 / 36, 56, 89 | 133, 211, 370 / 52, 77, 112 |
| V1 | zero resistor 160 x IREF / UT (10 units) | 3 | -, 60.6, - / -, 73.8, - | -, 60.7, - / -, 55.3, - | -, 176.8, - / -, 82.3, - |
| V3 | reference drains 2.7 and 4.0 x IREF / UT | 3 | 57.5, 60.1, 62.5 / 68.1, 73.0, 78.6 | 61.1, 66.4, 70.9 / 34.6, 51.6, 82.8 | 43.5, 85.4, 165.1 / 59.0, 83.4, 108.8 |
| V6 | loads of 2 units, mirrors of 4, Y comparator of 2 units against a quarter unit | 3 | 65.8, 67.9, 69.8 / 77.8, 81.5, 85.4 | 59.6, 62.7, 61.3 / 48.3, 66.2, 94.9 | 63.7, 94.9, 170.4 / 48.2, 73.9, 114.5 |
| V6 | the same | 4 | 63.9, -, 67.7 / 77.8, -, 85.3 | 49.5, -, 54.7 / 48.2, -, 94.8 | 52.2, -, 145.2 / 48.4, -, 116.5 |
| V7 | one N bulk capacitor, N zero resistor 80 x IREF / UT | 4 | 63.9, 65.9, 67.8 / 66.0, 71.5, 78.2 | 49.4, 53.4, 56.9 / 27.1, 35.9, 53.0 | 54.0, 84.1, 145.7 / 29.0, 32.5, 55.3 |

Four other variants were dropped. V2 pulled KL and KN to VSS through thick switches from an inverter of E once the window had switched off, with a stronger pull-down of E. Its loops bench fell back to a pseudo-transient that ended on a false state (inv_1 output 361 mV off, VBULKP 0.45 V), so it was not run further. V8 halved the P bulk capacitor as well, with half the zero resistor's conductance, and lost 6 to 10 degrees (57.7 degrees at 0.72 V at ratio 2). V9 raised the slew current to 1024 x IREF, which brought the P release at 0.8 V to 65.1 us but left 0.88 V at 129.5 us and overshot by 61 mV (P) and 147 mV (N). A zero resistor of twice V7's conductance left 56.1 and 58.2 degrees. A slew switch of eight times the width changed the 0.88 V release by 0.3 us. The step with the drain window disabled was attempted with the four followers' gates tied off, and its loops bench settled with AP drawing 10 nA more from VDDBB and a P crossover of 216 Hz at 0.8 V, so that run was not used.

V7's zero resistor of fixed conductance left 57.9 and 59.6 degrees at ss -20 °C and ss 27 °C 0.72 V at ratio 1, in a first scan of the 27 points. The present amplifiers therefore take the zero resistor's bias from the tail's selection, so that its conductance is 40 x ratio x IREF / UT in AP (V7's 160 x IREF / UT at ratio 4) and 20 x ratio x IREF / UT in AN. At ratio 1 the P loop then keeps 66.7 degrees at ss -20 °C 0.72 V and 69.4 degrees at ss 27 °C 0.72 V (first L4 run, below). The programming table raises AP's ratio at tt 27 °C from 2 to 4, and every other ratio is unchanged.

A first run of L4 and a `signoff run` were made with AP's reference drain at 2.7 x IREF / UT. The signoff run met every row it had met before but one: the generator's inv_1 output at tt -20 °C 0.72 V on the schematic, which moved from -7.80 mV to -10.65 mV. At that point the P loop holds DP 22 mV below DPREF on the schematic island, and a lower reference conductance lets the reference array's leakage lift DPREF and DP with it. The op deck of that signoff point, rerun with AP's reference at 2.7, 2.0 and 1.6 x IREF / UT, gives -10.65, -8.98 and -6.88 mV. At tt 27 °C on the extracted island 2.0 x IREF / UT gives a 10% P step of 44.4, 47.2 and 48.2 us and a P release of 78.3, 91.7 and 144.5 us at the three supplies, against 48.5 to 55.5 and 53.3, 85.1 and 144.4 us at 2.7. The present AP takes 2.0 x IREF / UT, and run L4 below is on it.

Runs A1 to A3 were repeated at 0.72 V on the revision with AP's reference drain at 2.7 x IREF / UT. Run A3 gives AP's transconductance 5.7 degrees of lag at 12.6 kHz (AN 6.5) and D1 its -45 degrees at 126 kHz (AN 112 kHz). Run A1 gives DPREF 5.55 nS against DP's 6.23 nS (poles 11.5 and 13.3 kHz), and DNREF 8.30 nS against DN's 7.72 nS. Run A2 gives the P loop 15.6 kHz and 64.6 degrees as built and 18.6 kHz and 78.6 degrees with an ideal transconductor, so about 14 degrees are still the amplifier's.

None of the measures of this revision reduces the drain capacitance or moves the zero with the drain pole. The zero now moves with gm, and the reference drain's conductance with IREF, as before. The four cold rows were run with them in L4 (section 13).

## 12 Run L4

Run L4 repeats L3 on the present amplifiers. The command was `tclsh study/loops/run.tcl build/loops/l4 build/extracted/portil_island.spice build/extracted/portil_prep.spice build/extracted/portil_nrep.spice --releases 2e-3`, six points at a time, from a checkout of this commit's designs whose limit cells were those of run B2. The step's transient starts its operating point from the loops bench's bulks and drains (`.nodeset` of VBULKP, VBULKN, DP, DN, DPREF and DNREF), where L3 gave only the bulks. Each transient writes every node voltage, and the driver runs the device-voltage check (`checks/voltage.tcl`) over every instant of it. The tables below are the driver's `tables.md`.

| Point | Vout error (mV) | inv_1 (%) | inv_4 (%) | VDD (uA) | VDDBB (uA) | VSSBB (uA) | VBULKP (V) | VBULKN (V) | Junction (%) | P fc (Hz) | P pm | N fc (Hz) | N pm | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_-20_0.72 | -1.02 | 0.15 | 0.15 | 0.0001 | 0.0005 | 0.0003 | 0.659 | -0.632 | 0.010 | 113.7 | 86.1 | 252.6 | 75.6 | none |
| tt_-20_0.8 | -1.15 | 0.19 | 0.19 | 0.0001 | 0.0005 | 0.0003 | 0.924 | -0.994 | 0.018 | 95.85 | 91.0 | 184.5 | 82.4 | none |
| tt_-20_0.88 | -1.54 | 0.29 | 0.29 | 0.0001 | 0.0005 | 0.0003 | 1.223 | -1.525 | 0.051 | 79.99 | 95.0 | 109.7 | 89.4 | none |
| tt_27_0.72 | -0.29 | 0.00 | 0.00 | 0.0074 | 0.0594 | 0.0247 | 0.669 | -0.295 | 0.005 | 1.585e+04 | 65.0 | 2.231e+04 | 66.1 | none |
| tt_27_0.8 | -0.29 | 0.00 | 0.00 | 0.0074 | 0.0593 | 0.0247 | 0.940 | -0.558 | 0.002 | 1.445e+04 | 67.0 | 1.835e+04 | 71.8 | none |
| tt_27_0.88 | -0.32 | 0.02 | 0.02 | 0.0074 | 0.0592 | 0.0246 | 1.243 | -0.902 | 0.002 | 1.319e+04 | 69.0 | 1.391e+04 | 78.7 | none |
| tt_110_0.72 | 2.65 | -0.24 | 0.20 | 0.0617 | 0.4727 | 0.1945 | 1.406 | -0.590 | 0.781 | 7.018e+04 | 78.6 | 1.015e+05 | 77.8 | none |
| tt_110_0.8 | 2.45 | -0.22 | 0.22 | 0.0628 | 0.4719 | 0.1941 | 1.762 | -0.928 | 0.781 | 6.562e+04 | 79.9 | 7.751e+04 | 83.2 | none |
| tt_110_0.88 | 2.06 | -0.15 | 0.28 | 0.0641 | 0.4711 | 0.1937 | 2.144 | -1.387 | 0.780 | 6.162e+04 | 81.0 | 5.238e+04 | 88.1 | none |
| ss_-20_0.72 | -6.28 | 0.76 | 0.76 | 0.0000 | 0.0001 | 0.0000 | 0.653 | -0.766 | 0.110 | 15.6 | 67.0 | 25.28 | 74.2 | none |
| ss_-20_0.8 | -7.36 | 0.83 | 0.83 | 0.0000 | 0.0001 | 0.0000 | 0.891 | -1.124 | 0.134 | 14.11 | 71.0 | 19.11 | 80.0 | none |
| ss_-20_0.88 | -9.85 | 1.09 | 1.09 | 0.0000 | 0.0001 | 0.0000 | 1.156 | -1.617 | 0.405 | 12.65 | 75.0 | 12.53 | 86.2 | none |
| ss_27_0.72 | -0.34 | 0.07 | 0.05 | 0.0009 | 0.0056 | 0.0033 | 0.663 | -0.456 | 0.052 | 1327 | 69.8 | 2823 | 67.6 | none |
| ss_27_0.8 | -0.31 | 0.03 | 0.03 | 0.0009 | 0.0056 | 0.0033 | 0.908 | -0.730 | 0.012 | 1202 | 73.6 | 2342 | 73.0 | none |
| ss_27_0.88 | -0.39 | 0.04 | 0.05 | 0.0009 | 0.0056 | 0.0032 | 1.178 | -1.081 | 0.015 | 1081 | 77.3 | 1815 | 79.3 | none |
| ss_110_0.72 | 2.59 | -0.22 | 0.09 | 0.0808 | 0.4458 | 0.2593 | 0.864 | -0.257 | 0.561 | 6.218e+04 | 82.7 | 1.865e+05 | 64.3 | none |
| ss_110_0.8 | 2.48 | -0.24 | 0.08 | 0.0812 | 0.4452 | 0.2589 | 1.139 | -0.488 | 0.579 | 5.599e+04 | 85.8 | 1.62e+05 | 68.7 | none |
| ss_110_0.88 | 2.30 | -0.22 | 0.09 | 0.0816 | 0.4446 | 0.2584 | 1.439 | -0.772 | 0.579 | 5.022e+04 | 88.5 | 1.351e+05 | 73.8 | none |
| ff_-20_0.72 | -0.50 | 0.00 | 0.00 | 0.0010 | 0.0087 | 0.0036 | 0.670 | -0.475 | 0.001 | 2000 | 86.7 | 3277 | 74.5 | none |
| ff_-20_0.8 | -0.49 | 0.02 | 0.02 | 0.0010 | 0.0087 | 0.0036 | 0.984 | -0.825 | 0.002 | 1686 | 89.3 | 2312 | 81.0 | none |
| ff_-20_0.88 | -0.56 | 0.08 | 0.08 | 0.0010 | 0.0087 | 0.0036 | 1.346 | -1.383 | 0.005 | 1432 | 91.4 | 1228 | 89.4 | none |
| ff_27_0.72 | -0.21 | 0.00 | 0.00 | 0.0677 | 0.5216 | 0.2182 | 0.683 | -0.124 | 0.000 | 8.278e+04 | 89.1 | 1.963e+05 | 70.0 | none |
| ff_27_0.8 | -0.19 | 0.00 | 0.00 | 0.0678 | 0.5208 | 0.2178 | 1.003 | -0.367 | 0.000 | 7.11e+04 | 91.0 | 1.634e+05 | 73.7 | none |
| ff_27_0.88 | -0.18 | 0.01 | 0.01 | 0.0679 | 0.5201 | 0.2174 | 1.365 | -0.685 | 0.000 | 6.189e+04 | 92.3 | 1.282e+05 | 78.0 | none |
| ff_110_0.72 | 0.98 | 0.11 | 0.21 | 0.2842 | 2.0685 | 0.8575 | 1.685 | -0.466 | 0.171 | 1.588e+05 | 96.8 | 4.135e+05 | 84.2 | none |
| ff_110_0.8 | 1.00 | 0.09 | 0.19 | 0.2881 | 2.0657 | 0.8562 | 2.098 | -0.810 | 0.171 | 1.497e+05 | 96.8 | 2.976e+05 | 87.8 | none |
| ff_110_0.88 | 0.90 | 0.13 | 0.23 | 0.2925 | 2.0628 | 0.8546 | 2.534 | -1.322 | 0.171 | 1.427e+05 | 96.8 | 1.786e+05 | 91.6 | none |

Points met: 27 of 27. Whole rows met: 9 of 9.

| Point | Step P (us) | Step N (us) | Linear (us) | Release P (us) | Release N (us) | Peak P (nA) | Peak N (nA) |
|---|---|---|---|---|---|---|---|
| tt_-20_0.72 | unsettled | unsettled | 7001 | unsettled | unsettled | 0.3056 | 0.6832 |
| tt_-20_0.8 | unsettled | unsettled | 8302 | unsettled | unsettled | 1.457 | 0.9328 |
| tt_-20_0.88 | unsettled | unsettled | 9949 | unsettled | unsettled | 8.885 | 2.234 |
| tt_27_0.72 | 44.51 | 29.06 | 50.22 | 78.45 | 28.45 | 9.94 | 47.76 |
| tt_27_0.8 | 47.27 | 37.46 | 55.07 | 91.58 | 33.09 | 17.36 | 49.18 |
| tt_27_0.88 | 48.42 | 54.87 | 60.32 | 144.6 | 55.04 | 29.9 | 50.63 |
| tt_110_0.72 | 12.25 | 8.011 | 11.34 | 31.13 | 23.71 | 153.8 | 384.6 |
| tt_110_0.8 | 13.09 | 10.54 | 12.13 | 39.55 | 29.35 | 154.7 | 388.7 |
| tt_110_0.88 | 14.29 | 15.24 | 15.19 | 48.96 | 21.88 | 157.7 | 390.6 |
| ss_-20_0.72 | unsettled | unsettled | 51010.0 | unsettled | unsettled | 0.1974 | 0.646 |
| ss_-20_0.8 | unsettled | unsettled | 56400.0 | unsettled | unsettled | 0.5921 | 0.3851 |
| ss_-20_0.88 | unsettled | unsettled | 63530.0 | unsettled | unsettled | 3.085 | 0.6341 |
| ss_27_0.72 | 969.9 | 229.4 | 599.9 | 525.2 | 252.2 | 0.5978 | 7.207 |
| ss_27_0.8 | 1048 | 307.9 | 661.9 | 1880 | 289.7 | 2.516 | 7.409 |
| ss_27_0.88 | 1125 | 424.7 | 736.3 | unsettled | 353.5 | 10.32 | 8.762 |
| ss_110_0.72 | 20.22 | 4.332 | 12.8 | 31.33 | 5.227 | 112.9 | 591.6 |
| ss_110_0.8 | 21.68 | 4.473 | 14.21 | 46.23 | 27.87 | 128.4 | 601.3 |
| ss_110_0.88 | 23.34 | 5.384 | 15.84 | 60.46 | 47.91 | 139.3 | 606.3 |
| ff_-20_0.72 | 563.4 | 276.8 | 398 | 250.3 | 230.9 | 1.881 | 6.079 |
| ff_-20_0.8 | unsettled | 523.4 | 472 | unsettled | unsettled | 6.877 | 6.865 |
| ff_-20_0.88 | 762.7 | 659.8 | 648.3 | 1835 | 491.4 | 21.63 | 8.283 |
| ff_27_0.72 | 12.37 | 4.476 | 9.613 | 10.26 | 5.956 | 53.33 | 379.5 |
| ff_27_0.8 | 13.97 | 5.159 | 11.19 | 22.48 | 5.969 | 139.4 | 384.9 |
| ff_27_0.88 | 15.64 | 6.709 | 12.86 | 28.79 | 12.73 | 171.8 | 391.9 |
| ff_110_0.72 | 6.056 | 2.889 | 5.012 | 10.87 | 6.29 | 763 | 1508 |
| ff_110_0.8 | 6.352 | 3.179 | 5.315 | 12.76 | 7.933 | 745.4 | 1530 |
| ff_110_0.88 | 6.639 | 4.539 | 5.578 | 14.79 | 10.03 | 731.6 | 1541 |

| Point | Mode | Length (us) | Over P (mV) | Passes P | Over N (mV) | Passes N | VBULKP (V) | VBULKN (V) | DP (V) | DN (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_-20_0.72 | release | 2000 | 0.0 | 0 | 506.7 | 1 | 0.657 to 0.720 | -0.549 to 0.002 | 0.300 to 0.332 | 0.213 to 0.308 |
| tt_-20_0.72 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 0.383 to 0.503 | -0.164 to -0.046 | 0.538 to 0.689 | 0.002 to 0.175 |
| tt_-20_0.8 | release | 2000 | 0.0 | 0 | 516.7 | 1 | 0.789 to 0.800 | -0.561 to 0.003 | 0.464 to 0.470 | 0.219 to 0.305 |
| tt_-20_0.8 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 0.432 to 0.499 | -0.173 to -0.057 | 0.613 to 0.796 | 0.000 to 0.137 |
| tt_-20_0.88 | release | 2000 | 0.0 | 0 | 0.0 | 0 | 0.868 to 0.883 | -0.565 to 0.002 | 0.558 to 0.563 | 0.224 to 0.310 |
| tt_-20_0.88 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 1.215 to 1.223 | -1.525 to -1.495 | 0.401 to 0.441 | 0.437 to 0.460 |
| tt_27_0.72 | release | 2000 | 1.1 | 1 | 53.4 | 1 | 0.668 to 0.720 | -0.348 to -0.000 | 0.281 to 0.366 | 0.242 to 0.391 |
| tt_27_0.72 | step | 2000 | 0.7 | 1 | 0.0 | 0 | 0.654 to 0.669 | -0.295 to -0.276 | 0.330 to 0.360 | 0.360 to 0.384 |
| tt_27_0.8 | release | 2000 | 7.7 | 2 | 40.4 | 1 | 0.796 to 0.948 | -0.598 to -0.000 | 0.400 to 0.508 | 0.245 to 0.413 |
| tt_27_0.8 | step | 2000 | 0.5 | 1 | 0.0 | 0 | 0.923 to 0.940 | -0.558 to -0.535 | 0.368 to 0.400 | 0.400 to 0.426 |
| tt_27_0.88 | release | 2000 | 0.0 | 0 | 14.4 | 2 | 0.875 to 1.243 | -0.917 to -0.000 | 0.440 to 0.595 | 0.245 to 0.445 |
| tt_27_0.88 | step | 2000 | 0.3 | 1 | 0.0 | 0 | 1.224 to 1.243 | -0.902 to -0.872 | 0.406 to 0.440 | 0.440 to 0.467 |
| tt_110_0.72 | release | 1000 | 0.0 | 0 | 6.4 | 2 | 0.717 to 1.406 | -0.596 to -0.002 | 0.372 to 0.621 | 0.178 to 0.365 |
| tt_110_0.72 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 1.381 to 1.406 | -0.590 to -0.561 | 0.331 to 0.372 | 0.355 to 0.387 |
| tt_110_0.8 | release | 1000 | 0.0 | 0 | 6.7 | 0 | 0.796 to 1.762 | -0.935 to -0.002 | 0.412 to 0.729 | 0.176 to 0.404 |
| tt_110_0.8 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 1.734 to 1.762 | -0.928 to -0.891 | 0.370 to 0.412 | 0.395 to 0.429 |
| tt_110_0.88 | release | 1000 | 0.0 | 0 | 5.7 | 0 | 0.876 to 2.144 | -1.393 to -0.002 | 0.452 to 0.833 | 0.170 to 0.439 |
| tt_110_0.88 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 2.114 to 2.144 | -1.387 to -1.336 | 0.409 to 0.452 | 0.435 to 0.470 |
| ss_-20_0.72 | release | 2000 | 0.0 | 0 | 0.0 | 0 | 0.691 to 0.720 | -0.103 to 0.006 | 0.296 to 0.304 | 0.186 to 0.206 |
| ss_-20_0.72 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 0.653 to 0.653 | -0.766 to -0.763 | 0.348 to 0.358 | 0.348 to 0.360 |
| ss_-20_0.8 | release | 2000 | 0.0 | 0 | 60.8 | 1 | 0.788 to 0.800 | -0.101 to 0.004 | 0.464 to 0.472 | 0.195 to 0.214 |
| ss_-20_0.8 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 0.475 to 0.547 | -0.090 to -0.060 | 0.634 to 0.793 | -0.000 to 0.000 |
| ss_-20_0.88 | release | 2000 | 0.0 | 0 | 64.5 | 1 | 0.867 to 0.880 | -0.101 to 0.002 | 0.560 to 0.566 | 0.202 to 0.222 |
| ss_-20_0.88 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 1.156 to 1.156 | -1.617 to -1.615 | 0.436 to 0.447 | 0.420 to 0.432 |
| ss_27_0.72 | release | 2000 | 3.1 | 2 | 77.4 | 1 | 0.660 to 0.720 | -0.533 to 0.002 | 0.280 to 0.360 | 0.211 to 0.413 |
| ss_27_0.72 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 0.651 to 0.664 | -0.456 to -0.437 | 0.313 to 0.360 | 0.359 to 0.383 |
| ss_27_0.8 | release | 2000 | 17.4 | 4 | 67.5 | 1 | 0.788 to 0.925 | -0.798 to 0.001 | 0.387 to 0.569 | 0.217 to 0.436 |
| ss_27_0.8 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 0.894 to 0.908 | -0.730 to -0.707 | 0.351 to 0.400 | 0.399 to 0.424 |
| ss_27_0.88 | release | 2000 | 22.8 | 4 | 50.7 | 1 | 0.868 to 1.201 | -1.132 to 0.000 | 0.406 to 0.802 | 0.220 to 0.459 |
| ss_27_0.88 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 1.162 to 1.178 | -1.081 to -1.051 | 0.388 to 0.440 | 0.439 to 0.465 |
| ss_110_0.72 | release | 1000 | 81.9 | 2 | 81.7 | 1 | 0.718 to 0.946 | -0.338 to -0.004 | 0.295 to 0.582 | 0.223 to 0.417 |
| ss_110_0.72 | step | 1000 | 0.0 | 0 | 0.7 | 2 | 0.845 to 0.864 | -0.257 to -0.234 | 0.310 to 0.372 | 0.356 to 0.387 |
| ss_110_0.8 | release | 1000 | 155.7 | 4 | 57.9 | 5 | 0.796 to 1.295 | -0.546 to -0.004 | 0.244 to 0.754 | 0.221 to 0.428 |
| ss_110_0.8 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 1.118 to 1.139 | -0.488 to -0.463 | 0.347 to 0.412 | 0.396 to 0.428 |
| ss_110_0.88 | release | 1000 | 164.7 | 6 | 60.4 | 5 | 0.876 to 1.604 | -0.833 to -0.004 | 0.285 to 0.838 | 0.216 to 0.460 |
| ss_110_0.88 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 1.415 to 1.439 | -0.772 to -0.741 | 0.384 to 0.452 | 0.436 to 0.470 |
| ff_-20_0.72 | release | 2000 | 2.6 | 2 | 11.8 | 2 | 0.667 to 0.720 | -0.487 to 0.001 | 0.298 to 0.360 | 0.239 to 0.364 |
| ff_-20_0.72 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 0.656 to 0.670 | -0.475 to -0.455 | 0.339 to 0.359 | 0.359 to 0.381 |
| ff_-20_0.8 | release | 2000 | 0.0 | 0 | 730.8 | 1 | 0.796 to 0.984 | -0.825 to 0.000 | 0.400 to 0.492 | 0.244 to 0.404 |
| ff_-20_0.8 | step | 2000 | 0.0 | 0 | 1.0 | 0 | 0.410 to 0.958 | -0.798 to -0.007 | 0.424 to 0.797 | 0.002 to 0.400 |
| ff_-20_0.88 | release | 2000 | 0.0 | 0 | 0.0 | 0 | 0.875 to 1.344 | -1.383 to 0.001 | 0.445 to 0.569 | 0.245 to 0.441 |
| ff_-20_0.88 | step | 2000 | 0.0 | 0 | 0.0 | 0 | 1.327 to 1.346 | -1.383 to -1.336 | 0.418 to 0.440 | 0.439 to 0.464 |
| ff_27_0.72 | release | 1000 | 3.3 | 2 | 60.5 | 1 | 0.680 to 0.720 | -0.185 to -0.002 | 0.285 to 0.360 | 0.277 to 0.409 |
| ff_27_0.72 | step | 1000 | 0.0 | 0 | 0.2 | 2 | 0.665 to 0.683 | -0.124 to -0.106 | 0.335 to 0.360 | 0.360 to 0.385 |
| ff_27_0.8 | release | 1000 | 0.0 | 0 | 6.2 | 2 | 0.796 to 1.003 | -0.373 to -0.002 | 0.400 to 0.505 | 0.276 to 0.404 |
| ff_27_0.8 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 0.981 to 1.003 | -0.367 to -0.345 | 0.373 to 0.400 | 0.400 to 0.426 |
| ff_27_0.88 | release | 1000 | 0.0 | 0 | 6.1 | 0 | 0.875 to 1.365 | -0.691 to -0.002 | 0.440 to 0.611 | 0.269 to 0.446 |
| ff_27_0.88 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 1.340 to 1.365 | -0.685 to -0.656 | 0.412 to 0.440 | 0.440 to 0.468 |
| ff_110_0.72 | release | 1000 | 0.0 | 0 | 7.6 | 3 | 0.719 to 1.685 | -0.474 to -0.008 | 0.363 to 0.667 | 0.205 to 0.368 |
| ff_110_0.72 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 1.653 to 1.685 | -0.466 to -0.436 | 0.332 to 0.363 | 0.358 to 0.388 |
| ff_110_0.8 | release | 1000 | 0.0 | 0 | 7.6 | 0 | 0.798 to 2.098 | -0.818 to -0.008 | 0.403 to 0.767 | 0.197 to 0.407 |
| ff_110_0.8 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 2.064 to 2.098 | -0.810 to -0.769 | 0.371 to 0.403 | 0.399 to 0.432 |
| ff_110_0.88 | release | 1000 | 0.0 | 0 | 5.3 | 0 | 0.878 to 2.534 | -1.327 to -0.008 | 0.443 to 0.858 | 0.184 to 0.442 |
| ff_110_0.88 | step | 1000 | 0.0 | 0 | 0.0 | 0 | 2.499 to 2.534 | -1.322 to -1.260 | 0.411 to 0.443 | 0.439 to 0.474 |

| Point | Window P (%) | Window N (%) | DPREF after (mV) | DPREF end (mV) | DPREF within 1 mV (us) | DNREF after (mV) | DNREF end (mV) | DNREF within 1 mV (us) |
|---|---|---|---|---|---|---|---|---|
| tt_-20_0.72 | 0.0055 | 0.0059 | -10.0 | -7.0 | 377.8 | -24.2 | -22.3 | 1122 |
| tt_-20_0.8 | 0.0056 | 0.0062 | -12.6 | -12.6 | 603.6 | -23.9 | -22.8 | 651.6 |
| tt_-20_0.88 | 0.0056 | 0.0066 | -13.7 | -13.7 | 569.5 | -23.8 | -23.0 | 80 |
| tt_27_0.72 | 0.00014 | 0.00014 | 3.2 | 0.0 | 104 | 4.2 | -0.0 | 134 |
| tt_27_0.8 | 0.00014 | 0.00014 | 9.2 | 0.0 | 202.8 | 4.3 | -0.0 | 150.8 |
| tt_27_0.88 | 0.00013 | 0.00013 | 9.0 | 0.0 | 273.6 | 5.2 | -0.0 | 171.6 |
| tt_110_0.72 | 0.0042 | 0.0066 | 17.7 | 10.0 | 46.15 | -5.9 | -3.4 | 24.66 |
| tt_110_0.8 | 0.0042 | 0.0064 | 21.6 | 9.9 | 53.69 | -6.4 | -3.3 | 30.63 |
| tt_110_0.88 | 0.0041 | 0.0064 | 24.8 | 10.0 | 63.3 | -5.6 | -3.3 | 38.65 |
| ss_-20_0.72 | 0.053 | 0.083 | -9.9 | -9.5 | 407.9 | -28.4 | -28.4 | 1334 |
| ss_-20_0.8 | 0.048 | 0.097 | -9.6 | -9.6 | 510.5 | -28.0 | -28.0 | 1339 |
| ss_-20_0.88 | 0.043 | 0.12 | -10.0 | -10.0 | 498.7 | -27.8 | -27.8 | 1315 |
| ss_27_0.72 | 0.0006 | 0.00061 | 7.6 | 0.2 | 1042 | 7.5 | -0.1 | 1054 |
| ss_27_0.8 | 0.00057 | 0.00059 | 9.0 | 8.6 | 1880 | 6.4 | -0.1 | 1196 |
| ss_27_0.88 | 0.00056 | 0.00058 | 26.5 | -14.4 | 1958 | 4.4 | -0.6 | 1694 |
| ss_110_0.72 | 0.001 | 0.0015 | 10.8 | 7.5 | 34.52 | -2.7 | -2.7 | 16.8 |
| ss_110_0.8 | 0.001 | 0.0014 | 8.5 | 7.4 | 47.11 | -2.7 | -2.6 | 27.87 |
| ss_110_0.88 | 0.00096 | 0.0014 | 14.4 | 7.3 | 67.33 | -2.6 | -2.5 | 50.23 |
| ff_-20_0.72 | 0.0005 | 0.0005 | -0.2 | 0.0 | 250.3 | 4.4 | -0.0 | 894.6 |
| ff_-20_0.8 | 0.00051 | 0.00052 | 25.8 | 0.1 | 1416 | -21.3 | -0.1 | 1034 |
| ff_-20_0.88 | 0.00052 | 0.00054 | 6.6 | 2.5 | 1927 | -17.0 | -0.1 | 1215 |
| ff_27_0.72 | 5e-05 | 5.1e-05 | -0.3 | 0.0 | 10.26 | 4.0 | -0.0 | 16.44 |
| ff_27_0.8 | 4.9e-05 | 5e-05 | 1.6 | 0.0 | 24.02 | 4.1 | -0.0 | 18.02 |
| ff_27_0.88 | 4.8e-05 | 4.9e-05 | 4.9 | 0.0 | 32.89 | 4.6 | -0.0 | 20.89 |
| ff_110_0.72 | 0.0045 | 0.0051 | 4.3 | 2.3 | 12.3 | 1.9 | -1.0 | 6.802 |
| ff_110_0.8 | 0.0045 | 0.005 | 5.8 | 2.2 | 13.74 | -3.9 | -0.8 | 8.216 |
| ff_110_0.88 | 0.0044 | 0.005 | 6.3 | 2.2 | 17.05 | -3.5 | -0.8 | 10.3 |

| Point | Mode | Pairs over | Thin terminal margin (V) | Thin body margin (V) | Thick gate margin (V) | Thick drain margin (V) |
|---|---|---|---|---|---|---|
| tt_-20_0.72 | release | 1058 | 1.229 (xh.xin vds, 20.01 us) | -0.057 (xp.xa.xku vbs, 20.02 us) | 1.837 (xn.xa.xl.xrg vgs, 21.73 us) | 2.973 (xh.xlp1a vds, 20.08 us) |
| tt_-20_0.72 | step | 136507 | 1.230 (xh.xip vgd, 0.00 us) | -0.237 (xi.x143 vbs, 1507.30 us) | 2.200 (xp.xa.xlu vgs, 0.00 us) | 5.164 (xn.xa.xke3 vds, 1381.30 us) |
| tt_-20_0.8 | release | 6 | 1.149 (xh.xin vds, 20.01 us) | 0.089 (xi.x2 vbs, 81.60 us) | 1.837 (xn.xa.xl.xrg vgs, 21.63 us) | -5.122 (xh.xlp1a vds, 20.03 us) |
| tt_-20_0.8 | step | 136497 | 1.150 (xh.xip vgd, 0.00 us) | -0.268 (xi.x143 vbs, 1413.30 us) | 2.200 (xn.xa.xl.xrc vgs, 0.00 us) | 5.160 (xn.xa.xke3 vds, 1475.30 us) |
| tt_-20_0.88 | release | 19 | 1.069 (xh.xin vds, 20.01 us) | 0.088 (xi.x2 vbs, 79.52 us) | 1.837 (xn.xa.xl.xrg vgs, 21.60 us) | -11.503 (xh.xlp1a vds, 20.02 us) |
| tt_-20_0.88 | step | 0 | 0.634 (xn.xa.xks vds, 357.30 us) | 0.100 (xi.x63 vbs, 0.00 us) | 2.120 (xn.xa.xl.xrc vgs, 2000.00 us) | 5.200 (xn.xa.xl.xrs vds, 2000.00 us) |
| tt_27_0.72 | release | 85 | 0.658 (xn.xa.xku vgd, 152.02 us) | -0.178 (xp.xa.xku vbs, 20.02 us) | 1.847 (xn.xa.xl.xrg vgs, 20.00 us) | -4.990 (xh.xlp1a vds, 20.04 us) |
| tt_27_0.72 | step | 0 | 0.765 (xn.xa.xks vds, 25.30 us) | 0.034 (xi.x2 vbs, 49.30 us) | 2.075 (xn.xa.xl.xrg vgs, 49.30 us) | 5.200 (xn.xa.xl.xrs vds, 55.30 us) |
| tt_27_0.8 | release | 42 | 0.571 (xn.xa.xku vgd, 168.77 us) | -0.101 (xp.xa.xku vbs, 108.77 us) | 1.847 (xn.xa.xl.xrg vgs, 21.31 us) | -9.643 (xh.xlp1a vds, 20.02 us) |
| tt_27_0.8 | step | 0 | 0.671 (xn.xa.xks vds, 25.30 us) | 0.100 (xi.x63 vbs, 0.00 us) | 2.200 (xh.xlp1a vgs, 27.30 us) | 5.200 (xn.xa.xl.xrs vds, 57.30 us) |
| tt_27_0.88 | release | 33 | 0.485 (xn.xa.xku vgd, 189.58 us) | -0.022 (xp.xa.xku vbs, 169.58 us) | 1.847 (xn.xa.xl.xrg vgs, 21.44 us) | -16.104 (xh.xlp1a vds, 20.02 us) |
| tt_27_0.88 | step | 0 | 0.578 (xn.xa.xks vds, 25.30 us) | 0.100 (xi.x63 vbs, 0.00 us) | 2.120 (xn.xa.xl.xrc vgs, 715.30 us) | 5.200 (xn.xa.xl.xrs vds, 715.30 us) |
| tt_110_0.72 | release | 17 | 0.752 (xn.xa.xku vgd, 35.03 us) | 0.014 (xp.xa.xku vbs, 32.96 us) | 1.982 (xn.xa.xl.xrg vgs, 11.76 us) | -11.270 (xh.xlp1a vds, 10.01 us) |
| tt_110_0.72 | step | 0 | 0.797 (xn.xa.xks vds, 10.83 us) | 0.045 (xp.xa.xku vbs, 14.65 us) | 2.200 (xh.xlp1a vgs, 10.83 us) | 5.200 (xn.xa.xl.xrs vds, 19.65 us) |
| tt_110_0.8 | release | 24 | 0.698 (xn.xa.xku vgd, 40.93 us) | 0.027 (xp.xa.xku vbs, 38.33 us) | 1.982 (xn.xa.xl.xrg vgs, 11.76 us) | -16.968 (xh.xlp1a vds, 10.01 us) |
| tt_110_0.8 | step | 0 | 0.703 (xn.xa.xks vds, 10.83 us) | 0.062 (xp.xa.xku vbs, 14.65 us) | 2.200 (xh.xlp1a vgs, 10.83 us) | 5.200 (xn.xa.xl.xrs vds, 20.65 us) |
| tt_110_0.88 | release | 32 | 0.611 (xn.xa.xks vds, 49.10 us) | 0.025 (xp.xa.xku vbs, 46.17 us) | 1.982 (xn.xa.xl.xrg vgs, 11.92 us) | -22.023 (xh.xlp1a vds, 10.01 us) |
| tt_110_0.88 | step | 0 | 0.609 (xn.xa.xks vds, 10.83 us) | 0.079 (xp.xa.xku vbs, 14.65 us) | 2.120 (xn.xa.xl.xrc vgs, 53.65 us) | 5.200 (xn.xa.xl.xrs vds, 53.65 us) |
| ss_-20_0.72 | release | 0 | 1.229 (xh.xin vds, 20.01 us) | 0.008 (xp.xa.xku vbs, 20.02 us) | 1.843 (xn.xa.xl.xrg vgs, 22.38 us) | 5.200 (xn.xa.xke3 vds, 22.11 us) |
| ss_-20_0.72 | step | 0 | 0.864 (xn.xa.xks vds, 2000.00 us) | 0.033 (xi.x2 vbs, 967.30 us) | 2.200 (xp.xa.xlu vgs, 20.01 us) | 5.200 (xn.xa.xl.xrs vds, 4.56 us) |
| ss_-20_0.8 | release | 1 | 1.149 (xh.xin vds, 20.01 us) | 0.088 (xi.x2 vbs, 674.51 us) | 1.843 (xn.xa.xl.xrg vgs, 21.99 us) | -0.520 (xh.xlp1a vds, 20.06 us) |
| ss_-20_0.8 | step | 136814 | 1.150 (xn.xa.xkli vds, 25.30 us) | -0.225 (xi.x143 vbs, 2000.00 us) | 2.199 (xp.xa.xl.xfdp vgs, 325.30 us) | 5.200 (xn.xa.xke3 vds, 2000.00 us) |
| ss_-20_0.88 | release | 11 | 1.069 (xh.xin vds, 20.01 us) | 0.087 (xi.x2 vbs, 638.68 us) | 1.844 (xn.xa.xl.xrg vgs, 21.94 us) | -6.812 (xh.xlp1a vds, 20.03 us) |
| ss_-20_0.88 | step | 0 | 0.677 (xn.xa.xks vds, 2000.00 us) | 0.100 (xi.x63 vbs, 0.00 us) | 2.120 (xn.xa.xl.xrc vgs, 0.32 us) | 5.200 (xn.xa.xl.xrs vds, 0.32 us) |
| ss_27_0.72 | release | 256 | 0.756 (xn.xa.xku vgd, 1036.18 us) | -0.148 (xp.xa.xku vbs, 20.02 us) | 1.859 (xn.xa.xl.xrg vgs, 22.11 us) | -0.478 (xh.xlp1a vds, 20.07 us) |
| ss_27_0.72 | step | 0 | 0.809 (xn.xa.xks vds, 55.30 us) | 0.031 (xi.x2 vbs, 1985.30 us) | 2.200 (xn.xa.xlu vgs, 71.30 us) | 5.200 (xn.xa.xl.xrs vds, 219.30 us) |
| ss_27_0.8 | release | 359 | 0.669 (xn.xa.xku vgd, 1175.74 us) | -0.310 (xp.xa.xku vbs, 1125.74 us) | 1.859 (xn.xa.xl.xrg vgs, 21.99 us) | -5.992 (xh.xlp1a vds, 20.03 us) |
| ss_27_0.8 | step | 0 | 0.715 (xn.xa.xks vds, 55.30 us) | 0.100 (xi.x63 vbs, 0.00 us) | 2.200 (xn.xa.xlu vgs, 2000.00 us) | 5.200 (xn.xa.xl.xrs vds, 1551.30 us) |
| ss_27_0.88 | release | 191 | 0.583 (xn.xa.xku vgd, 1336.25 us) | -0.316 (xp.xa.xku vbs, 1604.25 us) | 1.859 (xn.xa.xl.xrg vgs, 22.06 us) | -10.818 (xh.xlp1a vds, 20.02 us) |
| ss_27_0.88 | step | 0 | 0.621 (xn.xa.xks vds, 57.30 us) | 0.100 (xi.x63 vbs, 0.00 us) | 2.120 (xn.xa.xl.xrc vgs, 1635.30 us) | 5.200 (xn.xa.xl.xrs vds, 1635.30 us) |
| ss_110_0.72 | release | 24 | 0.714 (xn.xa.xku vgd, 29.82 us) | -0.478 (xp.xa.xku vbs, 26.80 us) | 1.928 (xn.xa.xl.xrg vgs, 11.22 us) | -8.111 (xh.xlp1a vds, 10.02 us) |
| ss_110_0.72 | step | 0 | 0.762 (xn.xa.xks vds, 10.42 us) | 0.067 (xp.xa.xku vbs, 14.62 us) | 2.118 (xn.xa.xl.xrg vgs, 14.62 us) | 5.200 (xn.xa.xl.xrs vds, 15.62 us) |
| ss_110_0.8 | release | 27 | 0.484 (xn.xa.xku vgd, 29.02 us) | -0.499 (xp.xa.xku vbs, 31.53 us) | 1.928 (xn.xa.xl.xrg vgs, 12.01 us) | -12.538 (xh.xlp1a vds, 10.01 us) |
| ss_110_0.8 | step | 0 | 0.667 (xn.xa.xks vds, 10.42 us) | 0.085 (xp.xa.xku vbs, 14.65 us) | 2.200 (xh.xlp1a vgs, 11.65 us) | 5.200 (xn.xa.xl.xrs vds, 15.65 us) |
| ss_110_0.88 | release | 56 | 0.488 (xn.xa.xku vgd, 38.63 us) | -0.579 (xp.xa.xku vbs, 52.34 us) | 1.928 (xn.xa.xl.xrg vgs, 11.84 us) | -17.223 (xh.xlp1a vds, 10.01 us) |
| ss_110_0.88 | step | 0 | 0.573 (xn.xa.xks vds, 10.83 us) | 0.100 (xi.x63 vbs, 0.00 us) | 2.120 (xn.xa.xl.xrc vgs, 16.65 us) | 5.200 (xn.xa.xl.xrs vds, 16.65 us) |
| ff_-20_0.72 | release | 163 | 0.723 (xn.xa.xku vgd, 876.63 us) | -0.147 (xp.xa.xku vbs, 20.02 us) | 1.822 (xn.xa.xl.xrg vgs, 21.34 us) | 2.024 (xh.xlp1a vds, 20.04 us) |
| ff_-20_0.72 | step | 0 | 0.774 (xn.xa.xks vds, 43.30 us) | 0.036 (xi.x2 vbs, 1855.30 us) | 2.199 (xn.xa.xl.xrg vgs, 2000.00 us) | 5.200 (xn.xa.xl.xrs vds, 2000.00 us) |
| ff_-20_0.8 | release | 144 | 0.637 (xn.xa.xku vgd, 1025.56 us) | -0.053 (xp.xa.xku vbs, 689.56 us) | 1.822 (xn.xa.xl.xrg vgs, 21.30 us) | -3.577 (xh.xlp1a vds, 20.02 us) |
| ff_-20_0.8 | step | 70006 | 0.637 (xn.xa.xku vgd, 1129.30 us) | -0.290 (xi.x143 vbs, 347.30 us) | 2.200 (xp.xa.xl.xfdp vgs, 0.00 us) | 5.179 (xn.xa.xke3 vds, 89.30 us) |
| ff_-20_0.88 | release | 133 | 0.551 (xn.xa.xku vgd, 1213.30 us) | -0.048 (xp.xa.xku vbs, 1327.30 us) | 1.822 (xn.xa.xl.xrg vgs, 21.38 us) | -9.930 (xh.xlp1a vds, 20.02 us) |
| ff_-20_0.88 | step | 0 | 0.588 (xn.xa.xks vds, 47.30 us) | 0.100 (xi.x63 vbs, 0.00 us) | 2.120 (xn.xa.xl.xrc vgs, 1943.30 us) | 5.200 (xn.xa.xl.xrs vds, 1943.30 us) |
| ff_27_0.72 | release | 67 | 0.552 (xn.xa.xku vgd, 26.44 us) | -0.201 (xn.xa.xku vbs, 10.77 us) | 1.831 (xn.xa.xl.xrg vgs, 11.41 us) | -2.628 (xh.xlp1a vds, 10.01 us) |
| ff_27_0.72 | step | 0 | 0.716 (xn.xa.xks vds, 10.42 us) | 0.045 (xi.x2 vbs, 54.65 us) | 1.917 (xn.xa.xl.xrg vgs, 14.65 us) | 5.200 (xn.xa.xl.xrs vds, 15.65 us) |
| ff_27_0.8 | release | 15 | 0.469 (xn.xa.xku vgd, 29.02 us) | -0.087 (xp.xa.xku vbs, 19.02 us) | 1.832 (xn.xa.xl.xrg vgs, 11.18 us) | -9.165 (xh.xlp1a vds, 10.01 us) |
| ff_27_0.8 | step | 0 | 0.623 (xn.xa.xks vds, 10.42 us) | 0.100 (xi.x63 vbs, 0.00 us) | 2.116 (xn.xa.xl.xrg vgs, 14.65 us) | 5.200 (xn.xa.xl.xrs vds, 15.65 us) |
| ff_27_0.88 | release | 16 | 0.379 (xn.xa.xku vgd, 30.89 us) | -0.029 (xn.xa.xku vbs, 19.29 us) | 1.832 (xn.xa.xl.xrg vgs, 11.31 us) | -14.318 (xh.xlp1a vds, 10.01 us) |
| ff_27_0.88 | step | 0 | 0.530 (xn.xa.xks vds, 10.42 us) | 0.100 (xi.x63 vbs, 0.00 us) | 2.120 (xn.xa.xl.xrc vgs, 15.65 us) | 5.200 (xn.xa.xl.xrs vds, 15.65 us) |
| ff_110_0.72 | release | 16 | 0.732 (xn.xa.xku vgd, 22.30 us) | -0.001 (xp.xa.xku vbs, 15.61 us) | 1.976 (xn.xa.xl.xrg vgs, 10.80 us) | -10.837 (xh.xlp1a vds, 10.01 us) |
| ff_110_0.72 | step | 0 | 0.757 (xn.xa.xks vds, 10.21 us) | 0.022 (xp.xa.xku vbs, 10.75 us) | 2.200 (xh.xlp1a vgs, 10.21 us) | 5.200 (xn.xa.xl.xrs vds, 12.82 us) |
| ff_110_0.8 | release | 78 | 0.665 (xn.xa.xks vds, 18.34 us) | -0.007 (xp.xa.xku vbs, 22.19 us) | 1.977 (xn.xa.xl.xrg vgs, 11.30 us) | -13.497 (xh.xlp1a vds, 10.01 us) |
| ff_110_0.8 | step | 0 | 0.662 (xn.xa.xks vds, 10.21 us) | 0.037 (xp.xa.xku vbs, 10.83 us) | 2.200 (xh.xlp1a vgs, 10.21 us) | 5.200 (xn.xa.xl.xrs vds, 12.97 us) |
| ff_110_0.88 | release | 13 | 0.565 (xp.xa.xks vds, 25.21 us) | 0.018 (xp.xa.xku vbs, 19.77 us) | 1.977 (xn.xa.xl.xrg vgs, 11.08 us) | -12.465 (xh.xlp1a vds, 10.01 us) |
| ff_110_0.88 | step | 0 | 0.569 (xn.xa.xks vds, 10.21 us) | 0.054 (xp.xa.xku vbs, 10.83 us) | 2.120 (xn.xa.xl.xrc vgs, 16.04 us) | 5.200 (xn.xa.xl.xrs vds, 16.04 us) |

Against L3, the output error at 110 °C falls (tt 110 °C 0.72 V from 5.23 to 2.65 mV) and stays within 0.4 mV at 27 °C, and all 27 points meet every limit (25 in L3). ss -20 °C 0.88 V, L3's miss at -11.48 mV, gives -9.85 mV. Both loops keep 60 degrees at all 27 points: the least is 64.3 degrees (N, ss 110 °C 0.72 V) and the P loop at ss -20 °C 0.72 V keeps 67.0 degrees (59.3 in L3). The VDDBB current of the loops alone is at most 2.07 uA (ff 110 °C 0.72 V, L3 2.12 uA at 0.88 V). At tt 27 °C it doubles to 0.059 uA, because AP runs four tail units there and the zero resistor's bias follows the tail.

The slowest supply of each warm row is compared below with L3.

| Row (process, °C) | Step P / N, L3 (us) | Step P / N, L4 (us) | Release P / N, L3 (us) | Release P / N, L4 (us) |
|---|---|---|---|---|
| tt 27 | 136 / 89 | 48.4 / 54.9 | 370 / 112 | 144.6 / 55.0 |
| tt 110 | 23 / 25 | 14.3 / 15.2 | 73 / 22 | 49.0 / 29.4 |
| ss 110 | 27 / 12 | 23.3 / 5.4 | 78 / 55 | 60.5 / 47.9 |
| ff 27 | 21 / 9.7 | 15.6 / 6.7 | 54 / 9.1 | 28.8 / 12.7 |
| ff 110 | 6.9 / 5.8 | 6.6 / 4.5 | 17 / 6.3 | 14.8 / 10.0 |

At tt 27 °C the 10% step settles in 44.5 to 48.4 us (P) and 29.1 to 54.9 us (N) at the three supplies, with 65.0 to 69.0 degrees (P) and 66.1 to 78.7 degrees (N), which meets the 60 us and 60 degrees asked. The N release takes 28.5 to 55.0 us and the P release 78.5 us at 0.72 V, within 80 us, but the P release takes 91.6 us at 0.8 V and 144.6 us at 0.88 V, so the P release of the typical row stays open. Its travel grows from 51 mV at 0.72 V to 140 and 363 mV, the slew current of 512 x IREF moves the bulk at about 5 mV/us, and the tail that follows is the reference drain's return: DPREF lies up to 9.2 mV off VREF after the bulk settles and comes within 1 mV of its end value only 203 us (0.8 V) and 274 us (0.88 V) after the release, because KL still decays through its diode (section 11). The four other warm rows release within 61 us and step within 24 us at every supply.

In `signoff run` on the schematic island (CI on commit b558f54, 70 of 181 items passed against 68 in run S7 of the generator study) the inv_1 current rows at tt -20 °C 0.72 V are now met, 9.56% for the loops alone and for the generator against 10.63 and 10.72% before, the generator's inv_1 output there is -8.94 mV, and the startup bench settles tt 27 °C in 173.1 and 180.1 us at 0.72 and 0.8 V and not within 200 us at 0.88 V, where it did not settle at any supply before.

The drain window passes at most 0.12% of 64 x IREF at the operating point of any point (N, ss -20 °C 0.88 V) and at most 0.0066% at the warm rows, against the 0.3% of DR43.

Every release keeps both bulks inside the body range: VBULKP stays between VDD - 0.052 V (tt 27 °C 0.72 V) and 2.534 V, VBULKN between -1.393 V and +0.006 V. The passes are not met everywhere. At ss 110 °C VBULKP passes its final value 2 to 6 times by up to 82, 156 and 165 mV (L3: 146 to 199 mV), and VBULKN 1 to 5 times by 58 to 82 mV. At tt 27 °C 0.8 V VBULKP passes twice by 7.7 mV and at 0.88 V VBULKN twice by 14.4 mV. At tt 110 °C 0.72 V, ff -20 °C 0.72 V, ff 27 °C 0.8 V and ff 110 °C 0.72 V VBULKN passes two or three times by 6 to 12 mV, and at ff 27 °C 0.72 V VBULKP twice by 3.3 mV. The steps pass at most once by more than 1% of their travel at every warm point but ss 110 °C 0.72 V and ff 27 °C 0.72 V (N, twice, by 0.7 and 0.2 mV).

Four steps are not valid: at tt -20 °C 0.72 and 0.8 V, ss -20 °C 0.8 V and ff -20 °C 0.8 V the transient's operating point fell back to a pseudo-transient and started the step from a false state with VBULKP at 0.38 to 0.47 V (the VBULKP column), as five steps did in L3. Their voltage checks (70006 to 136814 pairs over) come from those false states.

The device-voltage check finds devices over their limits in every release but ss -20 °C 0.72 V, and in no valid step. The last table gives only the worst of each kind, and among those two devices stand over their limits. The hold's level-shifter stack (`portil_hold`, XLP1A to XLP1D) takes its inner nodes to about -17 V within 5 ns of the bench's EN edge, which rises in 10 or 20 ns (LB1 at tt 27 °C 0.8 V falls from 1.1 V to -17.3 V between 20.018 and 20.024 us in the first L4 run), so that XLP1A is past its 11 V drain rating by up to 22.0 V at the edge (tt 110 °C 0.88 V). That swing is larger than the stack's gate coupling can give, and it was not seen in the startup bench, whose EN rises over microseconds, but it was not traced further and stands as found. The window's low-threshold pfet XKU in AP has its body up to 0.58 V past its limit, forward by 0.68 V (ss 110 °C 0.88 V at 52.3 us after the start), while the window is on, and 0.18 V past it at tt 27 °C 0.72 V just after the edge, as the startup bench found it (`signoff/pending`, `portil:check:device_voltage`). The worst thin terminal margin is 0.38 V (AN's XKU, gate to drain, ff 27 °C 0.88 V), and the worst thick gate margin 1.82 V, both inside their limits. The check holds no body range for thick devices, so it does not answer AN's XUAD, whose body is at VSS while its source UM sits in the pull-up path. Read from the same waveforms, UM stays at 0.072 V or more above VSS in every release and step of L4 (least at ff 27 °C 0.72 V, 13.2 us after the start of the release), so XUAD's source-body junction is reverse biased throughout.

## 13 The Cold Rows in Run L4

The four cold rows were run in L4 with the present amplifiers, whose zero moves with gm and whose reference drains recover with about the replica drain's time constant. This is recorded in `signoff/pending` as a further attempt at each row. tt and ss -20 °C had not settled at the end of 2 ms at any supply, from release or step. ff -20 °C released in 250 us (P) and 231 us (N) at 0.72 V and in 1835 and 491 us at 0.88 V, and not within 2 ms at 0.8 V. ss 27 °C released in 525 and 1880 us (P) at 0.72 and 0.8 V and not within 2 ms at 0.88 V, and in 252 to 354 us (N).

## 14 Not Covered

The following were not run or not built:
- No layout of the loops exists. L3 and L4 close the loops on the extracted island with schematic amplifiers, limits, capacitors and hold.
- L4 was run with the limit cells of run B2, and was not repeated with a later revision of them.
- The decks of runs A1 to A4 and the variants were made by scratch scripts that are not kept, and no fresh review was given the revision of section 11.
- Mismatch, the IREF chain and the start-up circuit, and the specification's op and startup benches, which come with the IREF chain and the start-up issues. The feeds and the bias are ideal sources that stop at the rails.
- The bias selection's level shifters were run only at their programmed states, not switched during a run.
- Runs L1 and L2 were not repeated on this revision, and the window and settle studies were not run again on the new island (their decks tie the reference drains to VREF).
