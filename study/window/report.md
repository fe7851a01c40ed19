# IREF Window of the Extracted Island

## 1 Design

A replica loop can hold its unit at IREF only where its body range moves the unit's drain current across IREF. The window of a point runs from the larger of the two currents at the reverse ends of the body ranges to the smaller of the two at the forward ends. The body ranges are those of Portil Architecture, section 3: VBULKN from -1.95 to +0.3 V and VBULKP from VDD - 0.1 to VDD + 1.95 V. An IREF holds at a point when it lies at least 1.25 times above the window's lower end and at least 1.25 times below its upper end, both bounds included.

This study measures the window on the netlist that `signoff extract` gives for `portil_island`, so the replica units carry the junction areas of the drawn leaves and the kit's inverters carry those of the kit's layout. It replaces the plan's window sweep of single schematic devices (Portil Architecture, section 3) for the choices that follow.

## 2 Runs

Every figure in this report comes from one of the runs below, made on 2026-12-22 with ngspice 45, the combined SKY130A models and `.option gmin=1e-15`. Each ngspice run has one thread and the driver runs two at a time. The body is stepped in 5 mV steps.

| Run | Netlist | Commands |
|-----|---------|----------|
| W1 | extracted `portil_island`, layout of commit 5f897c6 | `signoff extract signoff/abbg.toml portil_island`, then `tclsh study/window/run.tcl build/window/extracted build/extracted/portil_island.spice` and `tclsh study/window/window.tcl build/window/extracted 60e-12` |
| W2 | schematic `portil_island` with the kit's subcircuits | `tclsh study/window/run.tcl build/window/schematic designs/abbg/portil_island.spice designs/abbg/portil_nrep.spice designs/abbg/portil_prep.spice $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, then `tclsh study/window/window.tcl build/window/schematic` |

Each point runs two decks. The sweep deck (`sweep.sp`) holds DP, DN, A1, A4 and Y1 at VREF = VDD/2 and VPWR1 and VPWR4 at VDD with ideal sources, and sweeps one bulk while the other sits at zero bias. The per-unit drain current is the current of the DP or DN source over 64. The bias deck (`bias.sp`) sets both bulks to the voltages at which the units carry 100 pA, found by interpolating the sweeps in log current, and reads the inverters' currents. The sources are study tools and are not part of any cell. The run folders are under `build/window/` and are not committed.

## 3 Window at Each Point

The per-unit drain current at the ends of the body ranges is listed below from run W1, in pA. In every sweep the lower end is at the reverse end and the upper end at the forward end.

| Point (process, °C, V) | N low | N high | P low | P high | Window | 100 pA |
|---|---|---|---|---|---|---|
| tt -20 0.72 | 0.015 | 454 | 0.00232 | 0.945 | 0.015 to 0.945 | no |
| tt -20 0.8 | 0.0644 | 1550 | 0.00241 | 3.91 | 0.0644 to 3.91 | no |
| tt -20 0.88 | 0.303 | 5190 | 0.00272 | 15.7 | 0.303 to 15.7 | no |
| tt 27 0.72 | 0.425 | 2990 | 0.00872 | 85.3 | 0.425 to 85.3 | no |
| tt 27 0.8 | 1.62 | 8350 | 0.0257 | 265 | 1.62 to 265 | yes |
| tt 27 0.88 | 6.14 | 22800 | 0.0936 | 781 | 6.14 to 781 | yes |
| tt 110 0.72 | 28.6 | 26400 | 10.9 | 11400 | 28.6 to 11400 | yes |
| tt 110 0.8 | 76.9 | 57800 | 24.8 | 23800 | 76.9 to 23800 | yes |
| tt 110 0.88 | 213 | 124000 | 65.2 | 47300 | 213 to 47300 | no |
| ss -20 0.72 | 0.00363 | 150 | 0.00231 | 0.0939 | 0.00363 to 0.0939 | no |
| ss -20 0.8 | 0.00888 | 523 | 0.00235 | 0.391 | 0.00888 to 0.391 | no |
| ss -20 0.88 | 0.0345 | 1800 | 0.0024 | 1.61 | 0.0345 to 1.61 | no |
| ss 27 0.72 | 0.0653 | 1190 | 0.00345 | 11 | 0.0653 to 11 | no |
| ss 27 0.8 | 0.244 | 3380 | 0.0043 | 35.8 | 0.244 to 35.8 | no |
| ss 27 0.88 | 0.927 | 9440 | 0.00755 | 113 | 0.927 to 113 | no |
| ss 110 0.72 | 8.67 | 13100 | 4.51 | 2380 | 8.67 to 2380 | yes |
| ss 110 0.8 | 19.5 | 29200 | 5.69 | 5350 | 19.5 to 5350 | yes |
| ss 110 0.88 | 50.5 | 63600 | 9.15 | 11500 | 50.5 to 11500 | yes |
| ff -20 0.72 | 0.173 | 1500 | 0.00299 | 12.3 | 0.173 to 12.3 | no |
| ff -20 0.8 | 0.808 | 4880 | 0.00606 | 50.6 | 0.808 to 50.6 | no |
| ff -20 0.88 | 3.75 | 15500 | 0.0227 | 194 | 3.75 to 194 | yes |
| ff 27 0.72 | 3.73 | 7890 | 0.182 | 776 | 3.73 to 776 | yes |
| ff 27 0.8 | 13.9 | 21200 | 0.76 | 2240 | 13.9 to 2240 | yes |
| ff 27 0.88 | 51 | 55500 | 3.17 | 5900 | 51 to 5900 | yes |
| ff 110 0.72 | 141 | 53300 | 119 | 57700 | 141 to 53300 | no |
| ff 110 0.8 | 391 | 114000 | 350 | 112000 | 391 to 112000 | no |
| ff 110 0.88 | 1080 | 237000 | 1010 | 209000 | 1080 to 209000 | no |

With the margin of 1.25 at each end, 100 pA holds at 11 of the 27 points. The best single IREF of the 1-2-5 list from 1 fA to 10 nA is 500 pA, which holds at 12. These are the same counts as the plan's sweep. No single IREF serves the cold and the hot points together, so IREF stays programmed for each process corner and temperature, as Portil Architecture section 3 plans.

At six cold points the P sweep rises again by under 1 fA near VDD + 1.95 V, so the script reports the end values and flags the sweep. That floor, and the P low of about 2.3 fA at every cold point, is gmin: 1e-15 S across the 2.3 V of drain-to-body bias. The same 2.3 fA sits in every N low, where it is 64% of the 3.63 fA at ss -20 °C 0.72 V and 7% of the 34.5 fA that sets the lower end of the ss -20 °C row. The lower ends of the cold rows are therefore slightly high. gmin was kept at 1e-15, as in every run of the project.

## 4 Range of Each Row

A row of the specification spans the three supplies at one process corner and temperature. The IREF range that holds at all three supplies with the 1.25 margin is listed below from runs W1 and W2, beside the plan's range (Portil Architecture, section 3), in pA.

| Row (process, °C) | W1, extracted | W2, schematic | Plan |
|---|---|---|---|
| tt -20 | 0.379 to 0.756 | 0.391 to 0.764 | 0.38 to 0.76 |
| tt 27 | 7.68 to 68.2 | 7.69 to 68.2 | 7.7 to 68 |
| tt 110 | 267 to 9160 | 263 to 9160 | 266 to 9100 |
| ss -20 | 0.0431 to 0.0751 | 0.0556 to 0.0831 | 0.043 to 0.075 |
| ss 27 | 1.16 to 8.83 | 1.17 to 8.84 | 1.2 to 8.8 |
| ss 110 | 63.2 to 1900 | 59.5 to 1900 | 63 to 1900 |
| ff -20 | 4.68 to 9.87 | 4.70 to 9.87 | 4.7 to 9.8 |
| ff 27 | 63.7 to 621 | 63.7 to 621 | 64 to 621 |
| ff 110 | 1350 to 42700 | 1340 to 42700 | 1350 to 42600 |

Every row has a range on the extracted island. The three cold rows are narrow, with an upper end only 1.74 (ss), 2.0 (tt) and 2.1 (ff) times the lower end, so the programmed IREF of the ss -20 °C row must be accurate to about ±30% about the range's centre, DAC error and mirror error included.

## 5 Comparison at tt 27 °C 0.8 V

The window at tt 27 °C 0.8 V is compared below with the plan's sweep of single schematic devices (Portil Architecture, section 3) and with the schematic island of run W2, per unit in pA.

| Source | N low | N high | P low | P high | Window |
|---|---|---|---|---|---|
| plan's sweep, one device each | 1.62 | 8350 | 0.0252 | 265 | 1.62 to 265 |
| W2, schematic island | 1.63 | 8350 | 0.0348 | 265 | 1.63 to 265 |
| W1, extracted island | 1.62 | 8350 | 0.0257 | 265 | 1.62 to 265 |

The window agrees within 1% in all three runs, because its ends are set by channel current, and the extraction adds only capacitance (parasitics "c", no wire resistance), which does not enter a DC sweep. The 64 units are identical and the dummies, whose drain, gate and source are tied to the body, carry no current into DP or DN.

The runs differ mainly at P low, which is drain-junction leakage. The plan's device has a drain of 0.26 um² and 2.52 um, while the extracted P unit has 0.27 um² and 2.54 um, so W1 is 2% higher. The schematic arrays give no junction areas, so the model falls back to its default junction current of about 10 fA, and W2 is 35% higher. The same default sets W2's lower end of the ss -20 °C row 29% above W1, which is why the design takes its ranges from the extracted island and not from the schematic.

## 6 Loads at IREF = 100 pA

At each point where 100 pA lies inside both sweeps, run W1 set the bulks to the voltages that give 100 pA a unit and read the load cells. A1, A4 and Y1 sit at VREF, and Y4 is left free. The results are listed below. VPWR1 is the inv_1 supply current, Id is the channel current of its PMOS, read as the BSIM4 output `id` of the device, and the share is (VPWR1 - Id)/Id. The inv_4 column is its supply current over 4·IREF.

| Point | VBULKN (V) | VBULKP (V) | VPWR1 (pA) | Id (pA) | Share | inv_4 | Y4 (V) |
|---|---|---|---|---|---|---|---|
| tt 27 0.8 | -0.4431 | 0.8570 | 100.0 | 100.0 | 0.00% | 1.000 | 0.400 |
| tt 27 0.88 | -0.7531 | 1.1483 | 100.0 | 100.0 | 0.00% | 1.000 | 0.440 |
| tt 110 0.72 | -1.1922 | 1.8646 | 92.3 | 96.1 | -4.01% | 0.944 | 0.357 |
| tt 110 0.8 | -1.7538 | 2.2583 | 92.3 | 96.1 | -4.01% | 0.943 | 0.397 |
| ss 27 0.88 | -0.4320 | 0.7961 | 100.1 | 100.1 | 0.01% | 1.001 | 0.440 |
| ss 110 0.72 | -0.7615 | 1.2808 | 92.3 | 96.1 | -4.00% | 0.943 | 0.355 |
| ss 110 0.8 | -1.1022 | 1.6007 | 92.3 | 96.1 | -4.00% | 0.943 | 0.396 |
| ss 110 0.88 | -1.5474 | 1.9478 | 92.3 | 96.1 | -4.01% | 0.943 | 0.436 |
| ff -20 0.88 | -0.5509 | 0.8909 | 100.0 | 100.0 | 0.00% | 1.000 | 0.440 |
| ff 27 0.72 | -0.5030 | 1.0356 | 100.0 | 100.0 | 0.00% | 1.000 | 0.360 |
| ff 27 0.8 | -0.8637 | 1.4073 | 100.0 | 100.0 | 0.00% | 1.000 | 0.400 |
| ff 27 0.88 | -1.4322 | 1.8217 | 100.0 | 100.0 | 0.00% | 1.000 | 0.440 |

The other 15 points have no bias run, because 100 pA lies above P high (the cold points, tt 27 °C 0.72 V and ss 27 °C 0.72 and 0.8 V) or below N low (tt 110 °C 0.88 V and ff 110 °C). The script still prints the body voltage of the loop that can reach 100 pA at those points.

At 27 °C and below the inverter draws IREF to within 0.1%, including at ss 27 °C 0.88 V, where VBULKP sits 84 mV below VDD and forward-biases the PMOS source. The forward bias that the body range allows is too small to repeat the 40% of DR7.

At 110 °C two junctions take part. The replica loop regulates the current at the replica's drain terminal, which includes 3.9 pA of drain-junction leakage into DP, so the channel of each unit, and of the inv_1 PMOS at the same bias, carries only 96.1 pA. The PMOS source junction of the inv_1 then leaks 3.85 pA from the n-well into the source, so VPWR1 reads 4.0% below the channel current and 7.7% below IREF. The inv_4 reads 5.7% below 4·IREF. DR9 put the source share at 9 to 11%. On the extracted junction areas it is 4.0%, and the whole shortfall against IREF is 7.7%, which leaves 2.3% of the 10% inv_1 current row for every other error at 110 °C. Because the share is a fixed leakage of about 3.9 pA, it falls in proportion at the higher IREF that the hot rows will be programmed to. The ff 110 °C rows, whose range starts at 1.35 nA, were not run at their own IREF here.

The source-junction current was checked against a hand calculation from the kit's pfet_01v8_hvt junction parameters, with the source of the extracted inv_1 PMOS (as 0.26 um², ps 2.52 um, W 1 um). The sidewall that counts is ps - W = 1.52 um, because the kit's model gives the gate edge no sidewall current. At the 30 °C model temperature Is = 2.17e-5 A/m² × 0.26 um² + 8.2e-10 A/m × 1.52 um = 1.25 fA. The temperature factor to 110 °C is about exp((Eg(303 K)/kT0 - Eg(383 K)/kT + 2 ln(383/303)) / 1.2556) = exp((42.66 - 33.04 + 0.47) / 1.2556) = 3080, which gives 3.85 pA at full reverse bias, as run W1 reads (3.850 pA at tt 110 °C 0.8 V). The share figure was also read a second way in the same run, as the device's source-junction output `ibs`, which agrees with VPWR1 - Id to four digits.

## 7 Not Covered

The following are outside this study:
- The extracted netlist has no well diodes, because Magic does not extract the junctions of the deep n-well and the isolated p-well. Their leakage flows between VBULKP, VBULKN and VSS, loads the bulk drivers and does not reach DP or DN.
- Every bias is set by ideal sources, so amplifier offset, feed mismatch and the P-to-N imbalance of Portil Architecture section 7.3 are not in the figures.
- Y4 is left free, so the inv_4 current is read with its output where its own devices put it (within 5 mV of VREF at every point run).
- No mismatch was simulated.

## 8 Choices Carried Forward

The design takes forward k = 64 units a replica and a nominal IREF of 60 pA at tt 27 °C. 100 pA, the plan's first value, lies outside the tt 27 °C row, because the window at 0.72 V ends at 85.3 pA. 60 pA holds at all three supplies of that row, with 1.42 to spare below the upper end at 0.72 V and 9.8 above the lower end at 0.88 V. k stays at 64, because the drain pole is one unit's gds over its capacitance and does not move with k, while each doubling of k halves the supply ceiling at the hot rows. At ff 110 °C and code 16 the ceiling of Portil Architecture section 7.1 is 6.3 nA with k = 64, which leaves the row's range from 1.35 nA open.

The IREF of each process corner and temperature is chosen within the ranges of section 4 in the programming table, which comes with the settle study. With that table every point lies inside its row's window, so no point is expected to stay outside it on the extracted island. At the single nominal of 60 pA, run W1 lists 17 points outside the window:

| Process | Points outside at 60 pA (°C, V) |
|---|---|
| tt | -20 at 0.72, 0.8 and 0.88; 110 at 0.8 and 0.88 |
| ss | -20 at 0.72, 0.8 and 0.88; 27 at 0.72 and 0.8; 110 at 0.88 |
| ff | -20 at 0.72 and 0.8; 27 at 0.88; 110 at 0.72, 0.8 and 0.88 |
