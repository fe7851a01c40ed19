# Generator Operating Point

## 1 Design

The generator's top schematic `portil_abbg` joins the IREF chain to the two replica loops. The DAC sinks code x IIN / 16 from the P reference, which is 64 x IREF. Copies of the P reference feed DN and the N reference, whose copies sink DP and the two amplifier bias currents. A start-up circuit brings the chain up from power-up and drives the loops' enable. Every cell is a SPICE schematic in `designs/abbg` with kit devices only, and none of the new ones is laid out yet.

The cells of the chain are listed below.

| Cell | Contents |
|------|----------|
| `portil_dac` | `portil_dac_mirror` (16 reference units and weights of 1, 2, 4, 8 and 16, nfet_01v8 W 0.5 um L 2 um), a pair of nfet_01v8_lvt switches (W 2 um, L 0.15 um) for each weight to IOUT or VDD, thin inverters for the code's inverse, and a `portil_servo_p` that holds the reference units' drain at VREF |
| `portil_iref` | the P reference (four pfet_01v8_lvt units, W 2 um, L 4 um) on IOUT with a `portil_servo_n`, four units feeding DN, four feeding the N reference (four nfet_01v8 units, W 1 um, L 4 um) with a `portil_servo_p`, four N units sinking DP, and one N unit under an nfet_g5v0d10v5 cascode (W 4 um, L 1 um, gate on VDD) for each of IBP and IBN |
| `portil_servo_n` | nfet_01v8_lvt input pair, pfet_01v8_lvt load mirror (W 1 um, L 8 um), tail of two DAC units on the DAC's gate; serves a PMOS gate |
| `portil_servo_p` | pfet_01v8_lvt input pair and tail, nfet_01v8 load mirror (W 1 um, L 8 um); serves an NMOS gate |
| `portil_startup` | followers into the DAC and N reference gates, an hvt pfet that holds the P reference off until the DAC conducts, an IIN detector on the DAC reference's drain, an IREF detector (half a P unit against one DAC unit), bias detectors on each amplifier's bias diode, the precharge of sixteen DAC units into each bias diode, a 0.2 pF bias timer and two latches (section 8) |
| `portil_abbg` | `portil_dac`, `portil_iref`, `portil_startup` and `portil_loops` |

Each servo drives a common gate so that the reference's drain sits at VREF, where DP and DN sit in the settled loops, and a 0.2 pF MIM capacitor from that gate to the drain sets the loop's dominant pole. The P reference is pfet_01v8_lvt, because a pfet_01v8 at 64 x IREF needs its gate 0.1 to 0.23 V below VSS at ff 27 °C 0.72 V (W/L 4/4 to 20/4 um, from a development deck that is not kept). The DAC's own reference has a servo too, because as a diode its units sat 0.1 to 0.2 V below the weights in VDS and the output read 3.5% high at tt -20 °C and 10% high at ss -20 °C through DIBL (development runs, not kept). The DAC servo's tail is IIN / 4 from four unit copies through a pfet_01v8_lvt diode, so that it holds at every code (DR40). The bias sinks' cascodes keep every thin device at VDD or less (DR32). The plan review of this chain is section 7 of the design review.

## 2 Runs

The runs of this report are listed below. Each was made with ngspice 45 on the combined SKY130A models at the process corner of each point, `.option gmin=1e-15`, one thread for each ngspice run and seven runs at a time. Every point takes IIN, the code and the bias ratios from the programming table. Run S7 takes the table's ss 110 °C line at code 31 (666 pA, section 8); every earlier run took it at code 23 (494 pA), and so did run C3, whose ss 110 °C points started before the change and whose code runs set the code themselves at the same IIN.

| Run | Netlists | Command |
|-----|----------|---------|
| X1 | extracted `portil_island`, `portil_prep` and `portil_nrep` from `make`, every other cell its schematic; the DAC servo then took its tail from the P reference, the .op was seeded with the bulks at zero bias, and ff 110 °C was programmed to 1.855 nA | `tclsh study/generator/run.tcl build/generator/x1 build/extracted/portil_island.spice build/extracted/portil_prep.spice build/extracted/portil_nrep.spice --codes` |
| X2 | the same netlists with the cells of commit 10ebcc3 | the same, into `build/generator/x2` |
| S | the schematic of every cell, in `signoff run signoff/abbg.toml` (CI, fresh clone of commit 10ebcc3) | `.ci/run` |
| S4 | the schematic of every cell with the start-up circuit, and the startup bench's power-up transient at every point | `tclsh study/generator/run.tcl build/generator/s4 designs/abbg/portil_island.spice designs/abbg/portil_prep.spice designs/abbg/portil_nrep.spice --startup` |
| X3 | extracted `portil_island`, `portil_prep` and `portil_nrep` from `make`, every other cell its schematic, with the power-up transient | the same netlists as X2, into `build/generator/x3`, with `--startup` |
| R1 | the netlists of S4 at ff 110 °C 0.88 V, tt 110 °C 0.72 V and tt 27 °C 0.8 V, run 300 us with IIN removed at 150 us | `tclsh study/generator/run.tcl --point` on folders whose `point.tcl` sets `length 300e-6` and `removal 150e-6` |
| C3 | the schematic of every cell at the 27 points, final start-up circuit, with operating points at codes 0, 16 and 31 and at the programmed code without IIN; each is seeded from a run with EN held low at code 0 and without IIN and high at codes 16 and 31 | `tclsh study/generator/run.tcl build/generator/c3 designs/abbg/portil_island.spice designs/abbg/portil_prep.spice designs/abbg/portil_nrep.spice --codes` |
| S6 | the schematic of every cell in `signoff run signoff/abbg.toml` on the tree of commit 051ef8c, with the table's ss 110 °C line at code 23; signoff's corners take the kit's high resistor and capacitor models at ss and the low ones at ff, where the study's points take the kit's `.lib` sections, whose ss and ff use the nominal ones | `signoff run signoff/abbg.toml` |
| S7 | the same with the ss 110 °C line at code 31, the tree of this report | `signoff run signoff/abbg.toml`, then `tclsh study/generator/run.tcl --signoff build/signoff/abbg/spec/startup` for the table of section 8 |
| H1 | `portil_hold` alone, from power-up with EN raised at 20 us (`study/generator/hold.sp`) | `tclsh study/generator/run.tcl --hold build/generator/h1` |

The op bench (`benches/op.tcl`, with `benches/generator.tcl`) seeds its .op from two smaller operating points at the same corner: the loops on ideal feeds (the loops bench's deck) and the chain alone with DP and DN held at VREF (`benches/chain.sp`). Every node that they share with the generator gets a `.nodeset` from them. Without the seed the .op fell back to a pseudo-transient at 5 of 27 points of run X1 and at tt -20 °C 0.72 V on the schematic, and each time it ended in a false state, with the DAC's servo off or VBULKP forward biased. With it, every .op of runs X2 and S at the programmed code converged without the pseudo-transient. With the start-up circuit's enable latch the seed was not enough at tt -20 °C 0.72 V, where the .op fell back to a pseudo-transient that started from the hold and ended with the bulks still held. The op bench now runs the whole generator once more with its enable held high by a source, and seeds the free .op with every node of that run. The seed sets only the start of the Newton iteration, and the answer is the generator's own: the free .op converges without stepping there (development run, not kept). The op deck no longer sets `.option itl1=500`. The forced and free decks of a `signoff run` at the 27 points and the 40 mismatch samples were run again without it, with signoff's ngspice settings, and every .op converged with the run's printed figures unchanged. The forced .op at tt -20 °C falls back to true gmin stepping with or without the option, and no run reached source stepping or a pseudo-transient (development run, not kept).

## 3 Extracted Island

The operating point at every point on the extracted island (run X2) is listed below, against the specification's limits of 10 mV, 10%, 15% and 4 uA. The generator current is the sum of the magnitudes of the VDD current without the load cells, the VDDBB current, the VSSBB current and the VREF current, so the current from VDDBB into VSSBB counts twice. The feeds are I(DP) and I(DN) over 64 x IREF of the programming table. The last column but one counts devices over their limits in the device-voltage check.

| Point | Vout error (mV) | inv_1 (%) | inv_4 (%) | Generator (uA) | VDD (uA) | VDDBB (uA) | VSSBB (uA) | I(DP)/64 IREF | I(DN)/64 IREF | DAC out (V) | DAC ref (V) | Sink thin drains (V) | Sink drains (V) | Over limits | Misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_-20_0.72 | -1.31 | 0.23 | 0.23 | 0.001 | 0.000 | 0.000 | 0.000 | 0.9994 | 0.9999 | 0.360 | 0.359 | 0.273, 0.273 | 2.602, 2.602 | 0 | none |
| tt_-20_0.8 | -1.42 | 0.44 | 0.44 | 0.001 | 0.000 | 0.000 | 0.000 | 1.0010 | 1.0015 | 0.400 | 0.399 | 0.330, 0.330 | 2.602, 2.602 | 0 | none |
| tt_-20_0.88 | -1.85 | 0.62 | 0.62 | 0.001 | 0.000 | 0.000 | 0.000 | 1.0017 | 1.0022 | 0.440 | 0.439 | 0.388, 0.388 | 2.602, 2.602 | 0 | none |
| tt_27_0.72 | -0.29 | -1.08 | -1.08 | 0.095 | 0.021 | 0.043 | 0.030 | 0.9890 | 0.9891 | 0.360 | 0.359 | 0.207, 0.207 | 2.535, 2.535 | 0 | none |
| tt_27_0.8 | -0.29 | -0.55 | -0.54 | 0.096 | 0.021 | 0.043 | 0.030 | 0.9943 | 0.9945 | 0.400 | 0.399 | 0.264, 0.264 | 2.535, 2.535 | 0 | none |
| tt_27_0.88 | -0.32 | -0.23 | -0.22 | 0.097 | 0.021 | 0.043 | 0.030 | 0.9974 | 0.9976 | 0.440 | 0.439 | 0.322, 0.322 | 2.534, 2.534 | 0 | none |
| tt_110_0.72 | 3.85 | -0.20 | 0.23 | 0.838 | 0.170 | 0.410 | 0.241 | 0.9974 | 0.9965 | 0.359 | 0.357 | 0.250, 0.250 | 2.600, 2.600 | 0 | none |
| tt_110_0.8 | 3.60 | -0.00 | 0.43 | 0.844 | 0.173 | 0.411 | 0.241 | 0.9993 | 0.9983 | 0.399 | 0.398 | 0.307, 0.307 | 2.599, 2.599 | 0 | none |
| tt_110_0.88 | 3.12 | 0.18 | 0.61 | 0.848 | 0.177 | 0.412 | 0.241 | 1.0004 | 0.9995 | 0.440 | 0.438 | 0.365, 0.365 | 2.599, 2.599 | 0 | none |
| ss_-20_0.72 | -8.20 | 3.42 | 3.42 | 0.000 | 0.000 | 0.000 | 0.000 | 1.0151 | 1.0180 | 0.360 | 0.359 | 0.322, 0.322 | 2.648, 2.648 | 0 | none |
| ss_-20_0.8 | -9.18 | 3.74 | 3.74 | 0.000 | 0.000 | 0.000 | 0.000 | 1.0169 | 1.0195 | 0.400 | 0.399 | 0.379, 0.379 | 2.648, 2.648 | 0 | none |
| ss_-20_0.88 | -11.60 | 4.22 | 4.22 | 0.000 | 0.000 | 0.000 | 0.000 | 1.0182 | 1.0206 | 0.440 | 0.439 | 0.437, 0.437 | 2.648, 2.648 | 0 | inv1_vout_error_mv |
| ss_27_0.72 | -0.41 | -0.93 | -0.94 | 0.012 | 0.003 | 0.005 | 0.004 | 0.9899 | 0.9900 | 0.360 | 0.359 | 0.262, 0.262 | 2.591, 2.591 | 0 | none |
| ss_27_0.8 | -0.37 | -0.43 | -0.43 | 0.012 | 0.003 | 0.005 | 0.004 | 0.9952 | 0.9954 | 0.400 | 0.399 | 0.319, 0.319 | 2.591, 2.591 | 0 | none |
| ss_27_0.88 | -0.45 | -0.13 | -0.12 | 0.012 | 0.003 | 0.005 | 0.004 | 0.9981 | 0.9982 | 0.440 | 0.439 | 0.376, 0.376 | 2.591, 2.591 | 0 | none |
| ss_110_0.72 | 5.01 | -1.17 | -0.75 | 0.715 | 0.157 | 0.304 | 0.238 | 0.9892 | 0.9877 | 0.360 | 0.358 | 0.224, 0.224 | 2.558, 2.558 | 0 | none |
| ss_110_0.8 | 4.73 | -0.66 | -0.24 | 0.721 | 0.159 | 0.306 | 0.239 | 0.9944 | 0.9929 | 0.400 | 0.398 | 0.280, 0.280 | 2.557, 2.557 | 0 | none |
| ss_110_0.88 | 4.37 | -0.30 | 0.12 | 0.725 | 0.160 | 0.307 | 0.240 | 0.9978 | 0.9963 | 0.440 | 0.439 | 0.338, 0.338 | 2.557, 2.557 | 0 | none |
| ff_-20_0.72 | -0.57 | -0.39 | -0.39 | 0.015 | 0.003 | 0.007 | 0.004 | 0.9958 | 0.9962 | 0.360 | 0.359 | 0.215, 0.215 | 2.545, 2.545 | 0 | none |
| ff_-20_0.8 | -0.55 | -0.11 | -0.11 | 0.015 | 0.003 | 0.008 | 0.004 | 0.9984 | 0.9987 | 0.400 | 0.399 | 0.272, 0.272 | 2.545, 2.545 | 0 | none |
| ff_-20_0.88 | -0.62 | 0.06 | 0.06 | 0.015 | 0.003 | 0.008 | 0.004 | 0.9996 | 0.9998 | 0.440 | 0.439 | 0.329, 0.329 | 2.545, 2.545 | 0 | none |
| ff_27_0.72 | -0.26 | -1.07 | -1.07 | 0.889 | 0.167 | 0.440 | 0.262 | 0.9891 | 0.9894 | 0.360 | 0.358 | 0.146, 0.146 | 2.468, 2.468 | 0 | none |
| ff_27_0.8 | -0.23 | -0.57 | -0.57 | 0.898 | 0.169 | 0.445 | 0.265 | 0.9941 | 0.9943 | 0.400 | 0.399 | 0.203, 0.203 | 2.468, 2.468 | 0 | none |
| ff_27_0.88 | -0.21 | -0.26 | -0.26 | 0.903 | 0.170 | 0.447 | 0.266 | 0.9971 | 0.9973 | 0.440 | 0.439 | 0.260, 0.260 | 2.467, 2.467 | 0 | none |
| ff_110_0.72 | 1.12 | -0.04 | 0.06 | 3.689 | 0.770 | 1.785 | 1.057 | 0.9972 | 0.9977 | 0.359 | 0.348 | 0.200, 0.200 | 2.544, 2.544 | 0 | none |
| ff_110_0.8 | 1.23 | -0.00 | 0.10 | 3.714 | 0.784 | 1.791 | 1.060 | 0.9982 | 0.9982 | 0.399 | 0.395 | 0.258, 0.258 | 2.543, 2.543 | 0 | none |
| ff_110_0.88 | 1.14 | 0.12 | 0.22 | 3.735 | 0.800 | 1.795 | 1.062 | 0.9991 | 0.9990 | 0.439 | 0.437 | 0.316, 0.316 | 2.543, 2.543 | 0 | none |

On the extracted island 26 of 27 points and 35 of the 36 DC rows are met. The miss is inv1_vout at ss -20 °C, -11.60 mV at 0.88 V, which run L3 of "Replica Loops at Transistor Level" gave as -11.48 mV on ideal feeds, so the chain adds about 0.1 mV there. The DAC output keeps 0.359 V or more at 0.72 V, against the 0.15 V asked (DR14). The two feeds agree within 0.29% at every point, and each is 0.988 to 1.021 of 64 x IREF. At -20 °C the feeds read up to 2.1% high and elsewhere up to 1.2% low. The low reading at 0.72 V is the DAC's own gain error, which development runs that are not kept put mostly on the drop across its switches. No device is over its limits at any point.

## 4 Schematic

In run S every cell is its schematic, the island included. 32 of the 36 DC rows are met on the schematic. The misses are listed below.

| Row | Figure (run S) | Cause |
|-----|----------------|-------|
| inv1_vout_ss_cold | +240.1 mV at 0.88 V (-65.5 to +240.1 mV) | the P loop does not regulate at ss -20 °C on the schematic island, as on ideal feeds: the off reference array's drain junctions pass more current into DPREF than its pseudo-resistor carries ("Replica Loops at Transistor Level", section 4) |
| inv1_current_ss_cold | +97.9% at 0.88 V (+64.0 to +97.9%) | the same |
| inv4_current_ss_cold | +97.9% at 0.88 V (+64.0 to +97.9%) | the same |
| inv1_current_tt_cold | +10.75% at 0.72 V | VBULKP settles below VDD and on the schematic the inv_1 PMOS source junction carries about 10% of its supply current, which the loop does not see (DR7); +0.23% on the extracted island |

Each of the 36 rows also stands in `signoff/pending` for its layout item, because `portil_abbg` is not laid out. The supply rows need the op bench's `as_printed`, because at -20 °C the generator draws 0.1 to 15 nA, which signoff otherwise takes for a missing unit prefix.

## 5 Supply Current at ff 110 °C

Development runs of the op on the schematic, which are not kept, gave 4.2 uA at 0.88 V at the table's earlier 2.637 nA for ff 110 °C, against the 4 uA row. Each amplifier's currents are copies of IREF, so the generator's current follows IREF there. The table was lowered first to 1.855 nA (code 19) and then set to 2.246 nA (code 23, IIN 100 nA). At 1.855 nA VBULKP sat at 2.604 V at 0.88 V in a signoff run of an earlier tree on the schematic, 69 mV below the P reverse trip of the bulk limits (VDD + 1.793 V, "Bulk Limits of the Error Amplifiers", section 1). At 2.246 nA it sits at 2.534 V on the extracted island, 139 mV below, and the generator draws 3.69 to 3.74 uA (run X2) on the extracted island. Both values lie in the row's range of 1.35 to 42.7 nA, and the code stays above 16 (DR17). With the start-up circuit the schematic draws 3.787 uA at 0.88 V (run S5), 51 nA more than the tree without it in a development run that is not kept: 43 nA for the start-up's IREF and bias detectors and the rest for the hold's wider level-shift inputs.

## 6 Op Bench and Loops Bench

At tt 27 °C 0.8 V the op bench on the extracted island (run X2) and the loops bench on ideal feeds (run L3) give the figures below. The op bench's inv_1 current follows its feeds, which are 0.994 of 64 x IREF, and the output error moves by 0.05 mV.

| Figure | Op bench (X2) | Loops bench (L3) |
|--------|---------------|------------------|
| inv1_vout_error_mv | -0.29 | -0.244 |
| inv1_current_error_pct | -0.55 | +0.014 |
| VBULKP (V) | 0.9412 | 0.9402 |
| VBULKN (V) | -0.5594 | -0.5581 |
| VDDBB (uA) | 0.043 | 0.044 |
| VSSBB (uA) | 0.030 | 0.031 |
| I(DP)/64 IREF | 0.9943 | 1 (ideal) |

## 7 Device Voltages and DAC Codes

The device-voltage check (`checks/voltage.tcl`) reads each run's node voltages and every device of the netlist, and fails on a thin device with more than 1.95 V between any two of gate, drain and source, a thin body outside the range of Portil Architecture, section 3 (held against the channel terminal that acts as the source), or a thick device past 5.5 V from gate to source or 11.0 V from drain to source. At the programmed code no device is over its limits at any of the 27 points of run X2, and `make voltage` found none in the 67 op runs of run S (27 points and 40 mismatch samples). The first version of the check held the body against the netlist's source terminal, and on the kit's inv_1, which has its PMOS drain on VPWR, it reported 2.16 V at ff 110 °C 0.88 V where the body sits 1.72 V above the real source. It was mended, and tests `voltage-body-swapped-pfet` and `voltage-body-swapped-nfet` hold the case.

One figure of the check was compared with the op bench's own printed node voltages at tt 27 °C 0.8 V (`tclsh study/generator/run.tcl --compare build/generator/x2/tt_27_0.8`). The check gives 2.270647 V from drain to source of the IBP cascode, and the bench prints 2.534760 V on IBP and 0.264118 V on the thin copy's drain, 2.270642 V apart. At ff 110 °C 0.88 V the two are 2.227524 and 2.227525 V.

Run X2 also takes each point's operating point at codes 0, 16 and 31 with the same IIN and EN high. The sequence's return to code 0 is the same DC point as its start and was not run again, and no transient through the sequence was run. The counts are listed below.

| Code | Points with a device over its limits | Cases |
|------|--------------------------------------|-------|
| 0 | 9 of 27 | at tt and ff -20 °C the .op fell back to a pseudo-transient and ended with the DAC's servo off, so the IIN pin sits 4.7 to 9.6 V above the reference units' gates; at ss -20 °C the bulks float with no amplifier biased (DR23), and island devices reach a VBS of -0.36 V (pfet, forward) to -2.35 V (nfet) |
| 16 | 0 of 27 | none |
| 31 | 2 of 27 | AP's drain-window pfet XKU has its drain-body junction forward by 0.304 V at tt 27 °C 0.72 V and 0.112 V at ss -20 °C 0.72 V |

At code 0 the .op fell back to a pseudo-transient at 12 of the 27 points, so the code 0 figures describe where that run ended, not a state shown to be the circuit's only one. In run X1, where the DAC servo took its tail from the P reference, the same code 0 runs left the IIN pin up to 7.5 V above the gates at tt -20 °C and tt 27 °C 0.8 V, which led to the tail from the DAC's own units (DR40). The enable that falls at code 0 comes with the start-up circuit.

Run C3 takes the same codes on the schematic with the start-up circuit, and adds the programmed code without IIN. The op bench seeds each of them from a run with EN held by a source, low at code 0 and without IIN and high at codes 16 and 31, and the free .op that follows is the figure. At code 0 and without IIN the enable is low at all 27 points, VBULKP sits within 4 mV of VDD and VBULKN within 24 mV of VSS (the largest at ff 110 °C), so the hold keeps both bulks at zero bias (DR23). The .op fell back to a pseudo-transient three times: at code 0 at ff -20 °C 0.88 V, where it ended with EN low but with XKU in AP and AN forward by 0.36 and 0.28 V, and at code 31 at ss -20 °C 0.72 and 0.88 V, with no device over its limits. At code 31 XKU in AP is forward by 0.17 V at tt -20 °C 0.72 V and 0.31 V at tt 27 °C 0.72 V, as in run X2. With the start-up circuit the programmed code meets 23 of 27 points and 32 of the 36 DC rows, missing at ss -20 °C and at tt -20 °C 0.72 V, as `signoff/pending` lists. The counts are listed below; the last two columns give EN, VBULKP - VDD and VBULKN.

| Point | Over limits, code 0 | Code 16 | Code 31 | No IIN | EN, VBULKP - VDD, VBULKN at code 0 (V) | The same without IIN (V) | First listed |
|---|---|---|---|---|---|---|---|
| tt_-20_0.72 | 0 | 0 | 1 | 0 | 0.000, 0.000, -0.000 | 0.000, 0.000, -0.000 | 31: xabbg.xl.xp.xa.xku vbs -0.172 |
| tt_-20_0.8 | 0 | 0 | 0 | 0 | 0.000, 0.000, -0.000 | 0.000, 0.000, -0.000 |  |
| tt_-20_0.88 | 0 | 0 | 0 | 0 | 0.000, 0.000, -0.000 | 0.000, 0.000, -0.000 |  |
| tt_27_0.72 | 0 | 0 | 1 | 0 | 0.000, 0.000, -0.001 | 0.000, 0.000, -0.000 | 31: xabbg.xl.xp.xa.xku vbs -0.309 |
| tt_27_0.8 | 0 | 0 | 0 | 0 | 0.000, 0.000, -0.001 | 0.000, 0.000, -0.000 |  |
| tt_27_0.88 | 0 | 0 | 0 | 0 | 0.000, 0.000, -0.001 | 0.000, 0.000, -0.000 |  |
| tt_110_0.72 | 0 | 0 | 0 | 0 | 0.000, 0.001, -0.006 | 0.000, 0.000, -0.000 |  |
| tt_110_0.8 | 0 | 0 | 0 | 0 | 0.000, 0.001, -0.006 | 0.000, 0.000, -0.000 |  |
| tt_110_0.88 | 0 | 0 | 0 | 0 | 0.000, 0.001, -0.007 | 0.000, 0.000, -0.000 |  |
| ss_-20_0.72 | 0 | 0 | 0 (pseudo-transient) | 0 | 0.000, 0.000, -0.000 | 0.000, -0.000, -0.000 |  |
| ss_-20_0.8 | 0 | 0 | 0 | 0 | 0.000, 0.000, -0.000 | 0.000, -0.000, -0.000 |  |
| ss_-20_0.88 | 0 | 0 | 0 (pseudo-transient) | 0 | 0.000, 0.000, -0.000 | 0.000, -0.000, -0.000 |  |
| ss_27_0.72 | 0 | 0 | 0 | 0 | 0.000, 0.000, -0.000 | 0.000, 0.000, -0.000 |  |
| ss_27_0.8 | 0 | 0 | 0 | 0 | 0.000, 0.000, -0.000 | 0.000, 0.000, -0.000 |  |
| ss_27_0.88 | 0 | 0 | 0 | 0 | 0.000, 0.000, -0.000 | 0.000, 0.000, -0.000 |  |
| ss_110_0.72 | 0 | 0 | 0 | 0 | 0.000, 0.000, -0.007 | 0.000, 0.000, -0.000 |  |
| ss_110_0.8 | 0 | 0 | 0 | 0 | 0.000, 0.000, -0.008 | 0.000, 0.000, -0.000 |  |
| ss_110_0.88 | 0 | 0 | 0 | 0 | 0.000, 0.001, -0.008 | 0.000, 0.000, -0.000 |  |
| ff_-20_0.72 | 0 | 0 | 0 | 0 | 0.000, 0.000, -0.000 | 0.000, 0.000, -0.000 |  |
| ff_-20_0.8 | 0 | 0 | 0 | 0 | 0.000, 0.000, -0.000 | 0.000, 0.000, -0.000 |  |
| ff_-20_0.88 | 2 (pseudo-transient) | 0 | 0 | 0 | -0.000, -0.000, -0.000 | 0.000, 0.000, -0.000 | 0: xabbg.xl.xp.xa.xku vbs -0.363; 0: xabbg.xl.xn.xa.xku vbs -0.281 |
| ff_27_0.72 | 0 | 0 | 0 | 0 | 0.000, 0.000, -0.004 | 0.000, 0.000, -0.000 |  |
| ff_27_0.8 | 0 | 0 | 0 | 0 | 0.000, 0.000, -0.004 | 0.000, 0.000, -0.000 |  |
| ff_27_0.88 | 0 | 0 | 0 | 0 | 0.000, 0.000, -0.004 | 0.000, 0.000, -0.000 |  |
| ff_110_0.72 | 0 | 0 | 0 | 0 | 0.000, 0.003, -0.022 | 0.000, 0.000, -0.000 |  |
| ff_110_0.8 | 0 | 0 | 0 | 0 | 0.000, 0.003, -0.023 | 0.000, 0.000, -0.000 |  |
| ff_110_0.88 | 0 | 0 | 0 | 0 | 0.000, 0.004, -0.024 | 0.000, 0.000, -0.000 |  |

No transient through a code sequence was run, so the enable's fall at a step to code 0 and its rise at the step back (DR50) are shown only as these operating points.

## 8 Power-Up

The startup bench (`benches/startup.tcl`) starts `portil_abbg` from every node at 0 V, ramps the supplies, VREF, the code and IIN together over 1 us, and runs 200 us with a largest step of 20 ns. Each bulk's final value is the op bench's closed-loop operating point at the same corner and supply, and a bulk that ends the run more than 1% of its largest distance from that value is reported as not settled, with the run's length as its figure. IREF is read on the P reference, whose drain the DAC and its servo hold at VREF, and the enable time is the time after which EN stays above half of VDD.

The start-up runs in this order. The followers charge the DAC's gate once IIN has lifted the reference's drain, the P reference follows once the DAC conducts, and the IIN and IREF detectors read IREF present. The precharge then sinks IIN from each bias diode until both diodes carry twice their current, the bias latch ends the precharge, and the timer lets the chain and the bias nodes recover before the enable rises and the hold lets go.

The figures of run S5 (the schematic of every cell) are listed below. Settle is the specification's figure, the later of the two bulks, and its parts follow the budget of Portil Architecture, section 7.2: IREF at 99% is the chain's start-up, the enable time holds the chain and the bias precharge, the approach is each bulk's time from the enable to 90% of its way to the final value, and the tail is the rest of the later bulk's time. The slowest bias node is the last of the ten amplifier bias nodes to stay within 1% of its final value. The margins are the least distances of either bulk to the body range over the whole run, ramp included, and the last column counts device and point pairs over the limits of the device-voltage check.

| Point | Settle (us) | P (us) | N (us) | IREF 99% (us) | IREF peak | Enable (us) | Slowest bias (us) | P approach (us) | N approach (us) | Tail (us) | VBULKP (V) | VBULKN (V) | Least gap (V) | Forward margin (V) | Reverse margin (V) | Over limits |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_-20_0.72 | 200.0 | 200.0 | 200.0 | 200.0 | 0.01 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.720 | -0.013 to 0.153 | 0.000 | 0.098 | 1.937 | 18991 |
| tt_-20_0.8 | 200.0 | 200.0 | 200.0 | 200.0 | 0.01 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.800 | -0.015 to 0.159 | 0.000 | 0.090 | 1.935 | 18041 |
| tt_-20_0.88 | 200.0 | 200.0 | 200.0 | 200.0 | 0.01 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.880 | -0.016 to 0.164 | 0.000 | 0.079 | 1.934 | 15483 |
| tt_27_0.72 | 200.0 | 200.0 | 200.0 | 42.6 | 1.34 | 132.1 | 145.7 (an_rg) | 9.1 | 27.2 | 58.8 | 0.001 to 0.720 | -0.352 to 0.141 | 0.000 | -0.143 | 1.598 | 199140 |
| tt_27_0.8 | 200.0 | 200.0 | 200.0 | 40.5 | 1.38 | 122.0 | 190.4 (ap_vcn) | 5.3 | 34.9 | 72.8 | 0.001 to 0.987 | -0.648 to 0.147 | 0.000 | 0.088 | 1.302 | 6075 |
| tt_27_0.88 | 200.0 | 198.5 | 200.0 | 38.7 | 1.39 | 124.0 | 128.3 (an_rg) | 58.7 | 53.0 | 23.0 | 0.001 to 1.233 | -1.002 to 0.152 | 0.000 | 0.078 | 0.948 | 5745 |
| tt_110_0.72 | 79.6 | 79.6 | 32.2 | 6.4 | 1.39 | 17.2 | 75.3 (ap_rg) | 10.1 | 6.7 | 52.3 | 0.000 to 1.529 | -0.656 to 0.100 | 0.000 | 0.088 | 1.141 | 305 |
| tt_110_0.8 | 85.8 | 85.8 | 34.2 | 6.2 | 1.38 | 17.3 | 81.5 (ap_rg) | 15.8 | 8.9 | 52.7 | 0.000 to 1.889 | -0.993 to 0.107 | 0.000 | 0.081 | 0.861 | 308 |
| tt_110_0.88 | 93.0 | 93.0 | 32.2 | 6.1 | 1.34 | 18.2 | 88.8 (ap_rg) | 21.7 | 12.1 | 53.1 | 0.000 to 2.276 | -1.416 to 0.113 | 0.000 | 0.074 | 0.534 | 427 |
| ss_-20_0.72 | 200.0 | 200.0 | 200.0 | 200.0 | 0.00 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.720 | -0.004 to 0.160 | 0.000 | 0.099 | 1.946 | 14399 |
| ss_-20_0.8 | 200.0 | 200.0 | 200.0 | 200.0 | 0.00 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.800 | -0.005 to 0.165 | 0.000 | 0.093 | 1.945 | 11501 |
| ss_-20_0.88 | 200.0 | 200.0 | 200.0 | 200.0 | 0.00 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.880 | -0.006 to 0.171 | 0.000 | 0.081 | 1.944 | 6261 |
| ss_27_0.72 | 200.0 | 200.0 | 200.0 | 200.0 | 0.20 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.720 | -0.002 to 0.149 | 0.000 | 0.098 | 1.947 | 15941 |
| ss_27_0.8 | 200.0 | 200.0 | 200.0 | 200.0 | 0.30 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.800 | -0.002 to 0.154 | 0.000 | 0.091 | 1.948 | 15442 |
| ss_27_0.88 | 200.0 | 200.0 | 200.0 | 200.0 | 0.42 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.880 | -0.003 to 0.159 | 0.000 | 0.081 | 1.947 | 14702 |
| ss_110_0.72 | 74.6 | 74.6 | 31.1 | 7.9 | 1.28 | 19.8 | 55.6 (ap_rg) | 0.8 | 4.7 | 54.0 | 0.000 to 1.118 | -0.414 to 0.117 | 0.000 | 0.094 | 1.536 | 2061 |
| ss_110_0.8 | 84.8 | 84.8 | 34.0 | 7.4 | 1.32 | 18.8 | 61.3 (ap_rg) | 5.5 | 5.7 | 60.5 | 0.000 to 1.402 | -0.694 to 0.124 | 0.000 | 0.087 | 1.256 | 2603 |
| ss_110_0.88 | 92.7 | 92.7 | 38.2 | 7.1 | 1.35 | 18.9 | 69.7 (ap_rg) | 13.5 | 7.6 | 60.3 | 0.000 to 1.709 | -1.019 to 0.129 | 0.000 | 0.079 | 0.931 | 2660 |
| ff_-20_0.72 | 200.0 | 200.0 | 200.0 | 200.0 | 0.50 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.720 | -0.014 to 0.147 | 0.000 | 0.095 | 1.936 | 10169 |
| ff_-20_0.8 | 200.0 | 200.0 | 200.0 | 200.0 | 0.69 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.800 | -0.015 to 0.153 | 0.000 | 0.086 | 1.935 | 9490 |
| ff_-20_0.88 | 200.0 | 200.0 | 200.0 | 200.0 | 0.86 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.880 | -0.016 to 0.159 | 0.000 | 0.075 | 1.934 | 8667 |
| ff_27_0.72 | 44.4 | 37.9 | 44.4 | 7.9 | 1.33 | 30.0 | 40.5 (an_rg) | 5.4 | 9.5 | 5.0 | 0.001 to 0.720 | -0.175 to 0.131 | 0.000 | 0.033 | 1.775 | 1872 |
| ff_27_0.8 | 66.5 | 66.5 | 33.0 | 7.5 | 1.35 | 21.1 | 29.3 (an_rg) | 1.3 | 5.7 | 44.1 | 0.001 to 1.087 | -0.411 to 0.137 | 0.000 | 0.082 | 1.539 | 2040 |
| ff_27_0.88 | 74.3 | 74.3 | 35.0 | 7.2 | 1.37 | 18.5 | 30.8 (ap_vcn) | 5.3 | 6.4 | 50.5 | 0.001 to 1.442 | -0.801 to 0.143 | 0.000 | 0.073 | 1.149 | 2083 |
| ff_110_0.72 | 21.1 | 21.1 | 10.4 | 2.2 | 1.39 | 5.4 | 10.6 (ap_vcn) | 3.0 | 3.1 | 12.7 | 0.000 to 1.687 | -0.470 to 0.080 | 0.000 | 0.084 | 0.983 | 42 |
| ff_110_0.8 | 21.9 | 21.9 | 10.4 | 2.2 | 1.42 | 4.8 | 11.7 (ap_vcn) | 4.5 | 3.5 | 12.6 | 0.000 to 2.100 | -0.811 to 0.086 | 0.000 | 0.078 | 0.650 | 42 |
| ff_110_0.88 | 23.2 | 23.2 | 12.4 | 2.1 | 1.42 | 4.7 | 13.3 (ap_vcn) | 6.1 | 4.4 | 12.5 | 0.000 to 2.536 | -1.323 to 0.094 | 0.000 | 0.072 | 0.294 | 136 |


Four of the five rows that Portil Architecture, section 7.2 expects to reach 100 us do so at all three supplies on the schematic: ff 110 °C in 21.1 to 23.2 us, ff 27 °C in 44.4 to 74.3 us, ss 110 °C in 74.6 to 92.7 us and tt 110 °C in 79.6 to 93.0 us. At those rows the chain is up in 2.1 to 7.9 us and the enable rises at 4.7 to 30.0 us, inside the plan's 20 us for chain and bias except at ff 27 °C 0.72 and 0.8 V (30.0 and 21.1 us). The linear tail is the largest part at tt and ss 110 °C (52 to 61 us), where the P loop's step settles slowest. tt 27 °C does not settle in 200 us: IREF reaches 99% at 38.7 to 42.6 us, against 20 us, the bias timer holds the enable until 122 to 132 us (DR46, DR47), and the loops' own release takes 133 to 370 us there (loops study, run L3). That row belongs to the amplifier revision for the typical row.

The four rows expected to miss (tt, ss and ff -20 °C, and ss 27 °C) do not start within 200 us: IIN of 3.3 pA to 470 pA charges the DAC reference's drain too slowly for the chain to conduct within the run, so the enable never rises and the bulks stay held. The measures named in section 7.2 for these rows are shared-drain units, a start-up that holds the drains at VREF and presets the bulks, and an IREF raised above the row's range during start-up only. The hold now ties the reference arrays' drains to VREF, but no run here reaches the release at these rows, so run S5 is no attempt at them, and `signoff/pending` says so.

While the hold is on, IREF overshoots to 1.28 to 1.42 times its final value at the warm rows. At the enable it is 0.96 to 1.25 times its final value, and it moves between 0.90 and 1.25 times it in the first microseconds after (DR51, DR52), yet every warm row settles. VBULKN rises to 0.08 to 0.18 V while the supplies ramp, inside the body range, and VBULKP never falls below VBULKN (DR13). VBULKP keeps at least 33 mV from the forward edge of the body range at every point but tt 27 °C 0.72 V, where the forward limit's reference stack has not settled when the hold lets go and VBULKP falls 0.243 V past VDD for about 30 us.

Every run puts some device over its limits. At the cold rows and ss 27 °C, AP's and AN's drain-window pfet XKU has its drain-body junction forward by up to 0.24 V through most of the run, while the hold is on. XKU is forward by up to 0.65 V for up to 95 us after the release at ss 110 °C and by up to 0.39 V at ff 27 °C. In the start-up logic the node between two series pfets rises 0.1 to 0.25 V above VDD for a few microseconds, and the island's P units are up to 0.13 V forward while the supplies ramp at the cold rows. At tt and ss 110 °C 0.88 V the hold's level-shift load nodes read -10 to -13 V at one instant of the release, which no rail allows. The same reading came at a largest step of 2 ns (development run, not kept), so it is not the step, and it was not resolved. A largest step of 100 ns, the first setting, made a floating logic node jump to -1.85 V in one step at ff 110 °C 0.88 V, which a run at 10 ns did not show, so the bench steps at 20 ns. Each row's figures stand in `signoff/pending` under `startup_voltage_*`.

The same transients with the extracted island and every other cell its schematic (run X3) are listed below.

| Point | Settle (us) | P (us) | N (us) | IREF 99% (us) | IREF peak | Enable (us) | Slowest bias (us) | P approach (us) | N approach (us) | Tail (us) | VBULKP (V) | VBULKN (V) | Least gap (V) | Forward margin (V) | Reverse margin (V) | Over limits |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_-20_0.72 | 200.0 | 200.0 | 200.0 | 200.0 | 0.01 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.000 to 0.720 | -0.000 to 0.194 | 0.000 | -0.032 | 1.950 | 18962 |
| tt_-20_0.8 | 200.0 | 200.0 | 200.0 | 200.0 | 0.01 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.000 to 0.800 | -0.000 to 0.205 | 0.000 | -0.051 | 1.950 | 19346 |
| tt_-20_0.88 | 200.0 | 200.0 | 200.0 | 200.0 | 0.01 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.000 to 0.880 | -0.000 to 0.213 | 0.000 | -0.072 | 1.950 | 16898 |
| tt_27_0.72 | 200.0 | 200.0 | 191.9 | 42.6 | 1.34 | 132.1 | 146.1 (an_rg) | 12.3 | 28.8 | 55.6 | 0.000 to 0.720 | -0.346 to 0.181 | 0.000 | -0.067 | 1.604 | 342855 |
| tt_27_0.8 | 200.0 | 200.0 | 200.0 | 40.5 | 1.38 | 122.0 | 200.0 (ap_rg) | 47.5 | 38.9 | 30.5 | 0.000 to 0.987 | -0.633 to 0.189 | 0.000 | -0.038 | 1.317 | 7139 |
| tt_27_0.88 | 200.0 | 200.0 | 200.0 | 38.7 | 1.39 | 124.0 | 128.5 (an_rg) | 200.0 | 59.5 | not released | 0.000 to 1.147 | -0.978 to 0.195 | 0.000 | -0.057 | 0.972 | 7205 |
| tt_110_0.72 | 75.7 | 75.7 | 29.1 | 6.4 | 1.39 | 17.2 | 38.5 (ap_vcn) | 14.3 | 7.3 | 44.1 | 0.000 to 1.406 | -0.634 to 0.154 | 0.000 | -0.000 | 1.264 | 438 |
| tt_110_0.8 | 80.9 | 80.9 | 29.2 | 6.2 | 1.38 | 17.3 | 46.7 (ap_vcn) | 21.6 | 9.8 | 42.0 | 0.000 to 1.761 | -0.963 to 0.164 | 0.000 | -0.016 | 0.987 | 979 |
| tt_110_0.88 | 83.7 | 83.7 | 45.5 | 6.1 | 1.34 | 18.2 | 56.1 (ap_vcn) | 29.3 | 13.3 | 36.2 | 0.000 to 2.143 | -1.387 to 0.171 | 0.000 | -0.031 | 0.563 | 1625 |
| ss_-20_0.72 | 200.0 | 200.0 | 200.0 | 200.0 | 0.00 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.000 to 0.720 | -0.000 to 0.189 | 0.000 | -0.040 | 1.950 | 11353 |
| ss_-20_0.8 | 200.0 | 200.0 | 200.0 | 200.0 | 0.00 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.000 to 0.800 | -0.000 to 0.196 | 0.000 | -0.061 | 1.950 | 12334 |
| ss_-20_0.88 | 200.0 | 200.0 | 200.0 | 200.0 | 0.00 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.000 to 0.880 | -0.000 to 0.200 | 0.000 | -0.083 | 1.950 | 7526 |
| ss_27_0.72 | 200.0 | 200.0 | 200.0 | 200.0 | 0.20 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.000 to 0.720 | -0.000 to 0.181 | 0.000 | -0.029 | 1.950 | 17049 |
| ss_27_0.8 | 200.0 | 200.0 | 200.0 | 200.0 | 0.30 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.000 to 0.800 | -0.000 to 0.189 | 0.000 | -0.048 | 1.950 | 16755 |
| ss_27_0.88 | 200.0 | 200.0 | 200.0 | 200.0 | 0.42 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.000 to 0.880 | -0.000 to 0.194 | 0.000 | -0.069 | 1.950 | 16269 |
| ss_110_0.72 | 80.2 | 80.2 | 73.5 | 7.9 | 1.28 | 19.7 | 71.6 (ap_rg) | 2.8 | 4.9 | 57.6 | 0.000 to 1.090 | -0.403 to 0.158 | 0.000 | -0.008 | 1.547 | 2320 |
| ss_110_0.8 | 89.7 | 89.7 | 76.6 | 7.4 | 1.32 | 18.8 | 79.7 (ap_vcn) | 10.2 | 6.2 | 60.7 | 0.000 to 1.361 | -0.677 to 0.166 | 0.000 | -0.024 | 1.273 | 2845 |
| ss_110_0.88 | 100.4 | 100.4 | 36.3 | 7.1 | 1.35 | 18.9 | 90.8 (ap_vcn) | 20.6 | 8.3 | 61.0 | 0.000 to 1.667 | -0.995 to 0.172 | 0.000 | -0.041 | 0.955 | 3172 |
| ff_-20_0.72 | 200.0 | 200.0 | 200.0 | 200.0 | 0.50 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.000 to 0.720 | -0.004 to 0.203 | 0.000 | -0.024 | 1.946 | 11124 |
| ff_-20_0.8 | 200.0 | 200.0 | 200.0 | 200.0 | 0.69 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.000 to 0.800 | -0.002 to 0.216 | 0.000 | -0.042 | 1.948 | 10689 |
| ff_-20_0.88 | 200.0 | 200.0 | 200.0 | 200.0 | 0.86 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.000 to 0.880 | -0.000 to 0.225 | 0.000 | -0.061 | 1.950 | 10104 |
| ff_27_0.72 | 42.5 | 40.3 | 42.5 | 7.9 | 1.33 | 30.0 | 39.3 (an_rg) | 5.6 | 9.7 | 2.7 | 0.000 to 0.720 | -0.127 to 0.187 | 0.000 | -0.013 | 1.823 | 2521 |
| ff_27_0.8 | 65.3 | 65.3 | 32.2 | 7.5 | 1.35 | 21.1 | 29.5 (an_rg) | 7.0 | 6.0 | 37.2 | 0.000 to 1.008 | -0.399 to 0.201 | 0.000 | -0.030 | 1.551 | 3133 |
| ff_27_0.88 | 75.9 | 75.9 | 34.0 | 7.2 | 1.37 | 18.5 | 33.4 (ap_vcn) | 9.1 | 7.0 | 48.2 | 0.000 to 1.365 | -0.779 to 0.211 | 0.000 | -0.047 | 1.171 | 3418 |
| ff_110_0.72 | 22.5 | 22.5 | 10.7 | 2.2 | 1.39 | 5.4 | 11.5 (ap_vcn) | 4.1 | 3.2 | 13.0 | 0.000 to 1.685 | -0.467 to 0.147 | 0.000 | 0.007 | 0.985 | 42 |
| ff_110_0.8 | 23.6 | 23.6 | 11.9 | 2.2 | 1.42 | 4.9 | 13.0 (ap_vcn) | 5.9 | 3.7 | 12.9 | 0.000 to 2.098 | -0.811 to 0.158 | 0.000 | -0.007 | 0.652 | 441 |
| ff_110_0.88 | 25.4 | 25.4 | 14.1 | 2.1 | 1.42 | 4.7 | 15.1 (ap_vcn) | 7.9 | 4.7 | 12.8 | 0.000 to 2.534 | -1.322 to 0.166 | 0.000 | -0.021 | 0.296 | 1067 |


With the extracted island, and the ss 110 °C line at code 23, the four warm rows settle in 22.5 to 25.4 us (ff 110 °C), 42.5 to 75.9 us (ff 27 °C), 75.7 to 83.7 us (tt 110 °C) and 80.2 to 100.4 us (ss 110 °C), so ss 110 °C 0.88 V misses by 0.4 us there, while the same row settles in 92.7 us on the schematic island. The extracted island's wells and wiring load the bulks more, so while the supplies ramp the hold lets VBULKP lag VDD by up to 0.18 V (forward margins down to -0.083 V at ss -20 °C 0.88 V, and negative at every point but ff 110 °C 0.72 V), and the device-voltage check counts the island's P units at those instants as well. A slower ramp than the bench's 1 us, or a stronger hold switch, would bound it, and neither was tried.

In `signoff run` the ss corner takes the kit's high resistor and capacitor models and the ff corner the low ones. With the table's ss 110 °C line at code 23, run S6 gave 88.1 to 106.0 us at ss 110 °C, against 74.6 to 92.7 us in run S5: the higher MIM capacitance slows the P loop, and AP's cascode gate VCN settled at 91.9 us against 67.9 us at 0.88 V. That line sat at 494 pA, 26% of its range's upper end of 1.90 nA, placed by the rule of the settle study for the 110 °C lines, which the supply row binds; at ss 110 °C the generator draws about 0.95 uA against the row's 4 uA. The line now takes code 31 at the same IIN, 666 pA, which shortens every time that scales with IREF. Run S7 is `signoff run` of this tree, and its startup figures are listed below (generated by the `--signoff` mode of the study's script from the bench's printed figures).

| Point | Settle (us) | P (us) | N (us) | IREF 99% (us) | IREF peak | Enable (us) | Slowest bias (us) | P approach (us) | N approach (us) | Tail (us) | VBULKP (V) | VBULKN (V) | Least gap (V) | Forward margin (V) | Reverse margin (V) | Over limits |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_-20_0.72 | 200.0 | 200.0 | 200.0 | 200.0 | 0.01 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.720 | -0.013 to 0.153 | 0.000 | 0.098 | 1.937 | 18991 |
| tt_-20_0.8 | 200.0 | 200.0 | 200.0 | 200.0 | 0.01 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.800 | -0.015 to 0.159 | 0.000 | 0.090 | 1.935 | 18041 |
| tt_-20_0.88 | 200.0 | 200.0 | 200.0 | 200.0 | 0.01 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.880 | -0.016 to 0.164 | 0.000 | 0.079 | 1.934 | 15483 |
| tt_27_0.72 | 200.0 | 200.0 | 200.0 | 42.6 | 1.34 | 132.1 | 145.7 (an_rg) | 9.1 | 27.2 | 58.8 | 0.001 to 0.720 | -0.352 to 0.141 | 0.000 | -0.143 | 1.598 | 199140 |
| tt_27_0.8 | 200.0 | 200.0 | 200.0 | 40.5 | 1.38 | 122.0 | 190.4 (ap_vcn) | 5.3 | 34.9 | 72.8 | 0.001 to 0.987 | -0.648 to 0.147 | 0.000 | 0.088 | 1.302 | 6075 |
| tt_27_0.88 | 200.0 | 198.5 | 200.0 | 38.7 | 1.39 | 124.0 | 128.3 (an_rg) | 58.8 | 53.0 | 23.0 | 0.001 to 1.233 | -1.002 to 0.152 | 0.000 | 0.078 | 0.948 | 5744 |
| tt_110_0.72 | 79.6 | 79.6 | 32.2 | 6.4 | 1.39 | 17.2 | 75.3 (ap_rg) | 10.1 | 6.7 | 52.3 | 0.000 to 1.529 | -0.656 to 0.100 | 0.000 | 0.088 | 1.141 | 305 |
| tt_110_0.8 | 85.8 | 85.8 | 34.2 | 6.2 | 1.38 | 17.3 | 81.5 (ap_rg) | 15.8 | 8.9 | 52.7 | 0.000 to 1.889 | -0.993 to 0.107 | 0.000 | 0.081 | 0.861 | 308 |
| tt_110_0.88 | 93.0 | 93.0 | 32.2 | 6.1 | 1.34 | 18.2 | 88.8 (ap_rg) | 21.7 | 12.1 | 53.1 | 0.000 to 2.276 | -1.416 to 0.113 | 0.000 | 0.074 | 0.534 | 427 |
| ss_-20_0.72 | 200.0 | 200.0 | 200.0 | 200.0 | 0.00 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.720 | -0.003 to 0.159 | 0.000 | 0.099 | 1.946 | 14178 |
| ss_-20_0.8 | 200.0 | 200.0 | 200.0 | 200.0 | 0.00 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.800 | -0.002 to 0.165 | 0.000 | 0.093 | 1.948 | 11436 |
| ss_-20_0.88 | 200.0 | 200.0 | 200.0 | 200.0 | 0.00 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.880 | -0.000 to 0.170 | 0.000 | 0.082 | 1.950 | 6216 |
| ss_27_0.72 | 200.0 | 200.0 | 200.0 | 200.0 | 0.22 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.720 | -0.005 to 0.149 | 0.000 | 0.098 | 1.945 | 16070 |
| ss_27_0.8 | 200.0 | 200.0 | 200.0 | 200.0 | 0.33 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.800 | -0.004 to 0.154 | 0.000 | 0.091 | 1.946 | 15533 |
| ss_27_0.88 | 200.0 | 200.0 | 200.0 | 200.0 | 0.43 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.880 | -0.002 to 0.159 | 0.000 | 0.082 | 1.948 | 14759 |
| ss_110_0.72 | 62.9 | 62.9 | 27.2 | 7.5 | 1.24 | 18.5 | 44.6 (ap_rg) | 0.6 | 4.4 | 43.8 | 0.000 to 1.076 | -0.306 to 0.117 | 0.000 | 0.032 | 1.594 | 8979 |
| ss_110_0.8 | 72.9 | 72.9 | 28.6 | 7.0 | 1.29 | 17.5 | 63.0 (ap_vcn) | 2.2 | 5.1 | 53.2 | 0.000 to 1.360 | -0.579 to 0.123 | 0.000 | 0.087 | 1.371 | 2359 |
| ss_110_0.88 | 78.7 | 78.7 | 31.8 | 6.7 | 1.31 | 17.4 | 69.2 (ap_vcn) | 8.7 | 6.7 | 52.6 | 0.000 to 1.659 | -0.887 to 0.129 | 0.000 | 0.080 | 1.063 | 2419 |
| ff_-20_0.72 | 200.0 | 200.0 | 200.0 | 200.0 | 0.44 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.720 | -0.014 to 0.149 | 0.000 | 0.095 | 1.936 | 10060 |
| ff_-20_0.8 | 200.0 | 200.0 | 200.0 | 200.0 | 0.63 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.800 | -0.014 to 0.155 | 0.000 | 0.085 | 1.936 | 9389 |
| ff_-20_0.88 | 200.0 | 200.0 | 200.0 | 200.0 | 0.81 | 200.0 | 200.0 (ibp) | 200.0 | 200.0 | not released | 0.001 to 0.880 | -0.015 to 0.161 | 0.000 | 0.075 | 1.935 | 8568 |
| ff_27_0.72 | 41.5 | 34.9 | 41.5 | 8.1 | 1.33 | 28.9 | 37.7 (an_rg) | 5.2 | 9.1 | 3.6 | 0.001 to 0.720 | -0.156 to 0.132 | 0.000 | 0.053 | 1.794 | 1825 |
| ff_27_0.8 | 58.1 | 58.1 | 32.4 | 7.6 | 1.35 | 20.4 | 48.4 (ap_rg) | 1.2 | 5.0 | 36.4 | 0.001 to 1.102 | -0.431 to 0.139 | 0.000 | 0.082 | 1.519 | 2018 |
| ff_27_0.88 | 66.3 | 66.3 | 33.9 | 7.3 | 1.36 | 17.9 | 56.7 (ap_rg) | 4.1 | 5.3 | 44.3 | 0.001 to 1.448 | -0.841 to 0.145 | 0.000 | 0.073 | 1.109 | 2062 |
| ff_110_0.72 | 18.6 | 18.6 | 9.0 | 2.2 | 1.40 | 5.2 | 9.9 (ap_vcn) | 2.4 | 2.8 | 10.9 | 0.000 to 1.701 | -0.497 to 0.080 | 0.000 | 0.084 | 0.969 | 46 |
| ff_110_0.8 | 19.2 | 19.2 | 8.7 | 2.1 | 1.43 | 4.7 | 10.8 (ap_vcn) | 3.8 | 3.2 | 10.8 | 0.000 to 2.103 | -0.846 to 0.086 | 0.000 | 0.078 | 0.647 | 42 |
| ff_110_0.88 | 20.4 | 20.4 | 9.4 | 2.1 | 1.44 | 4.5 | 12.2 (ap_vcn) | 5.2 | 4.0 | 10.7 | 0.000 to 2.535 | -1.325 to 0.093 | 0.000 | 0.072 | 0.295 | 138 |

In run S7 four of the five rows that Portil Architecture, section 7.2 expects to reach settle at all three supplies: ff 110 °C in 18.6 to 20.4 us, ff 27 °C in 41.5 to 66.3 us, ss 110 °C in 62.9 to 78.7 us and tt 110 °C in 79.6 to 93.0 us, the tt rows as in run S5 because the tt corner is the same. tt 27 °C and the four cold and ss 27 °C rows are not settled at 200 us, as in run S5. At ss 110 °C code 31 keeps the DC rows (inv_1 output -0.12 to -0.09 mV, inv_1 current -1.18 to -0.39%, supply 0.94 to 0.95 uA) and the loop bench's least phase margin is 89.7 degrees there (run S7). The extracted island was not run at code 31, so run X3's 100.4 us at ss 110 °C 0.88 V stands for the earlier line only. At ss 110 °C 0.72 V the device-voltage check counts 8979 pairs, 7738 of them XKU in AP forward by up to 0.65 V after the release, against 2061 to 2660 at code 23.

With IIN removed at 150 us (run R1), the enable falls 2.1 us later at ff 110 °C 0.88 V, 7.9 us later at tt 110 °C 0.72 V and 105 us later at tt 27 °C 0.8 V, as the DAC reference's drain decays through the units to the IIN detector's threshold.

The hold study (run H1) takes `portil_hold` alone from power-up, with each bulk carrying 3 pF and a 1 nA pull away from its rail. At every point of the grid the hold keeps VBULKP within 2 uV of VDD and VBULKN within 7 uV of VSS until EN rises at 20 us, and the level shifter flips 0.07 to 0.37 us later, the slowest at ss -20 °C 0.72 V (DR25, DR49).

## 9 Not Covered

The start-up revision was not reviewed again after the fixes of section 8 of the design review. The startup bench ran on the schematic (runs S5, S6 and S7) and with the extracted island (run X3), not on an extracted top, which does not exist. No mismatch sample of the start-up was run, so the margins of the IIN, IREF and bias detectors under mismatch are not known. The op bench's 40 mismatch samples ran on the schematic only, at tt 27 °C 0.8 V. The loop bench was not run with the chain's bias copies, and the DAC has no bench yet. The study's points take the kit's `.lib` sections, so at ss and ff they differ from signoff's corners in the resistor and capacitor models (section 8); runs S5, X3, R1, C3 and H1 were not repeated on signoff's corners.
