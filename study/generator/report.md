# Generator Operating Point

## 1 Design

The generator's top schematic `portil_abbg` joins the IREF chain to the two replica loops. The DAC sinks code x IIN / 16 from the P reference, which is 64 x IREF. Copies of the P reference feed DN and the N reference, whose copies sink DP and the two amplifier bias currents. Every cell is a SPICE schematic in `designs/abbg` with kit devices only, and none of the new ones is laid out yet.

The cells of the chain are listed below.

| Cell | Contents |
|------|----------|
| `portil_dac` | `portil_dac_mirror` (16 reference units and weights of 1, 2, 4, 8 and 16, nfet_01v8 W 0.5 um L 2 um), a pair of nfet_01v8_lvt switches (W 2 um, L 0.15 um) for each weight to IOUT or VDD, thin inverters for the code's inverse, and a `portil_servo_p` that holds the reference units' drain at VREF |
| `portil_iref` | the P reference (four pfet_01v8_lvt units, W 2 um, L 4 um) on IOUT with a `portil_servo_n`, four units feeding DN, four feeding the N reference (four nfet_01v8 units, W 1 um, L 4 um) with a `portil_servo_p`, four N units sinking DP, and one N unit under an nfet_g5v0d10v5 cascode (W 4 um, L 1 um, gate on VDD) for each of IBP and IBN |
| `portil_servo_n` | nfet_01v8_lvt input pair, pfet_01v8_lvt load mirror (W 1 um, L 8 um), tail of two DAC units on the DAC's gate; serves a PMOS gate |
| `portil_servo_p` | pfet_01v8_lvt input pair and tail, nfet_01v8 load mirror (W 1 um, L 8 um); serves an NMOS gate |
| `portil_abbg` | `portil_dac`, `portil_iref` and `portil_loops` |

Each servo drives a common gate so that the reference's drain sits at VREF, where DP and DN sit in the settled loops, and a 0.2 pF MIM capacitor from that gate to the drain sets the loop's dominant pole. The P reference is pfet_01v8_lvt, because a pfet_01v8 at 64 x IREF needs its gate 0.1 to 0.23 V below VSS at ff 27 °C 0.72 V (W/L 4/4 to 20/4 um, from a development deck that is not kept). The DAC's own reference has a servo too, because as a diode its units sat 0.1 to 0.2 V below the weights in VDS and the output read 3.5% high at tt -20 °C and 10% high at ss -20 °C through DIBL (development runs, not kept). The DAC servo's tail is IIN / 4 from four unit copies through a pfet_01v8_lvt diode, so that it holds at every code (DR40). The bias sinks' cascodes keep every thin device at VDD or less (DR32). The plan review of this chain is section 7 of the design review.

## 2 Runs

The runs of this report are listed below. Each was made with ngspice 45 on the combined SKY130A models at the process corner of each point, `.option gmin=1e-15`, one thread for each ngspice run and seven runs at a time. Every point takes IIN, the code and the bias ratios from the programming table.

| Run | Netlists | Command |
|-----|----------|---------|
| X1 | extracted `portil_island`, `portil_prep` and `portil_nrep` from `make`, every other cell its schematic; the DAC servo then took its tail from the P reference, the .op was seeded with the bulks at zero bias, and ff 110 °C was programmed to 1.855 nA | `tclsh study/generator/run.tcl build/generator/x1 build/extracted/portil_island.spice build/extracted/portil_prep.spice build/extracted/portil_nrep.spice --codes` |
| X2 | the same netlists with the cells of commit 10ebcc3 | the same, into `build/generator/x2` |
| S | the schematic of every cell, in `signoff run signoff/abbg.toml` (CI, fresh clone of commit 10ebcc3) | `.ci/run` |

The op bench (`benches/op.tcl`, with `benches/generator.tcl`) seeds its .op from two smaller operating points at the same corner: the loops on ideal feeds (the loops bench's deck) and the chain alone with DP and DN held at VREF (`benches/chain.sp`). Every node that they share with the generator gets a `.nodeset` from them. Without the seed the .op fell back to a pseudo-transient at 5 of 27 points of run X1 and at tt -20 °C 0.72 V on the schematic, and each time it ended in a false state, with the DAC's servo off or VBULKP forward biased. With it, every .op of runs X2 and S at the programmed code converged without the pseudo-transient. The seed sets only the start of the Newton iteration, and the answer is the generator's own.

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

Development runs of the op on the schematic, which are not kept, gave 4.2 uA at 0.88 V at the table's earlier 2.637 nA for ff 110 °C, against the 4 uA row. Each amplifier's currents are copies of IREF, so the generator's current follows IREF there. The table was lowered first to 1.855 nA (code 19) and then set to 2.246 nA (code 23, IIN 100 nA). At 1.855 nA VBULKP sat at 2.604 V at 0.88 V in a signoff run of an earlier tree on the schematic, 69 mV below the P reverse trip of the bulk limits (VDD + 1.793 V, "Bulk Limits of the Error Amplifiers", section 1). At 2.246 nA it sits at 2.534 V on the extracted island, 139 mV below, and the generator draws 3.69 to 3.74 uA (run X2) on the extracted island. Both values lie in the row's range of 1.35 to 42.7 nA, and the code stays above 16 (DR17).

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

The device-voltage check (`benches/voltage.tcl`) reads each run's node voltages and every device of the netlist, and fails on a thin device with more than 1.95 V between any two of gate, drain and source, a thin body outside the range of Portil Architecture, section 3 (held against the channel terminal that acts as the source), or a thick device past 5.5 V from gate to source or 11.0 V from drain to source. At the programmed code no device is over its limits at any of the 27 points of run X2, and `make voltage` found none in the 67 op runs of run S (27 points and 40 mismatch samples). The first version of the check held the body against the netlist's source terminal, and on the kit's inv_1, which has its PMOS drain on VPWR, it reported 2.16 V at ff 110 °C 0.88 V where the body sits 1.72 V above the real source. It was mended, and tests `voltage-body-swapped-pfet` and `voltage-body-swapped-nfet` hold the case.

One figure of the check was compared with the op bench's own printed node voltages at tt 27 °C 0.8 V (`tclsh study/generator/run.tcl --compare build/generator/x2/tt_27_0.8`). The check gives 2.270647 V from drain to source of the IBP cascode, and the bench prints 2.534760 V on IBP and 0.264118 V on the thin copy's drain, 2.270642 V apart. At ff 110 °C 0.88 V the two are 2.227524 and 2.227525 V.

Run X2 also takes each point's operating point at codes 0, 16 and 31 with the same IIN and EN high. The sequence's return to code 0 is the same DC point as its start and was not run again, and no transient through the sequence was run. The counts are listed below.

| Code | Points with a device over its limits | Cases |
|------|--------------------------------------|-------|
| 0 | 9 of 27 | at tt and ff -20 °C the .op fell back to a pseudo-transient and ended with the DAC's servo off, so the IIN pin sits 4.7 to 9.6 V above the reference units' gates; at ss -20 °C the bulks float with no amplifier biased (DR23), and island devices reach a VBS of -0.36 V (pfet, forward) to -2.35 V (nfet) |
| 16 | 0 of 27 | none |
| 31 | 2 of 27 | AP's drain-window pfet XKU has its drain-body junction forward by 0.304 V at tt 27 °C 0.72 V and 0.112 V at ss -20 °C 0.72 V |

At code 0 the .op fell back to a pseudo-transient at 12 of the 27 points, so the code 0 figures describe where that run ended, not a state shown to be the circuit's only one. In run X1, where the DAC servo took its tail from the P reference, the same code 0 runs left the IIN pin up to 7.5 V above the gates at tt -20 °C and tt 27 °C 0.8 V, which led to the tail from the DAC's own units (DR40). The enable that falls at code 0 comes with the start-up circuit.

## 8 Not Covered

No transient of the chain was run here. The independent review of section 7 of the design review ran power-up and step transients of its own decks and found the servos too slow for the chain's 20 us at tt 27 °C and the feeds overshooting at power-up (DR34, DR35), which come with the start-up circuit and stand in `signoff/pending`. The op bench's 40 mismatch samples ran on the schematic only, at tt 27 °C 0.8 V. The loop bench was not run with the chain's bias copies, and the DAC has no bench yet.
