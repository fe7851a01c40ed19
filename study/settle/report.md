# Loop Settling on the Extracted Island

## 1 Design

Each replica loop holds 64 units at VREF with a feed of 64 x IREF, senses the error at the replica drain and drives the bulk. The bulk carries a compensation capacitor C in series with a zero resistor R to VSS. Because the drain pole and the right-half-plane zero of the bulk-to-drain transfer both scale with IREF, the compensation tracks IREF: the amplifier transconductance is gm = g x 64 x IREF and the zero resistor is R = r / (64 x IREF), with the normalised g (1/V) and r (V) the same at every process corner and temperature (Portil Architecture, section 4.2). C is 3 pF in every form.

This study finds, before any amplifier is drawn, which form of the loop settles fastest while keeping 60 degrees of phase margin at all 27 points of the grid. It runs on the netlist that `signoff extract` gives for `portil_island`, with the amplifiers replaced by ideal transconductors. The three forms are listed below.

| Form | Error sensed | Added to the island |
|------|--------------|---------------------|
| a | replica drain against VREF (the plan's loop) | nothing |
| b | replica drain against the drain of a matched off dummy array that shares the bulk | one more extracted `portil_prep` (gate at VDD) and `portil_nrep` (gate at VSS), each drain biased at VREF through 1/(64 x IREF) for P and 0.5/(64 x IREF) for N |
| c | current of a common-gate device that holds the replica drain at VREF | a conductance of 64 x IREF / (1.3 UT) from each drain to VREF |

In form b the dummy's drain resistor matches the replica's own output resistance (gds/Id of about 1 per volt for the hvt P unit and about 2 for the N unit, Portil Architecture section 7.3), so the bulk reaches both inputs through about the same impedance and the feed-forward through the bulk-to-drain capacitance cancels in the error. An ideal current cancels the dummy's leakage, so that the reference input sits at VREF without offset. A real design must find that bias, as the plan notes. In form c the error current of the common-gate device, scaled by g, charges the bulk network, so the same g and r describe all three forms.

## 2 Programming Table

IREF is programmed for each process corner and temperature in the programming table of the generator (`designs/abbg/programming.tsv`). IREF is code x IIN / 1024, for a DAC output of code x IIN / 16 into 64 units. Every line keeps the code between 16 and 31, so IIN carries the decade from the E6 series and the code the fine value, and the DAC's dump current stays at or below 15/16 of its output. The range of each line is the IREF that holds at all three supplies with the 1.25 margin at each end, from run W1 of the window study ("IREF Window of the Extracted Island", section 4).

The rows at -20 and 27 °C are bound by settling, whose drain pole and zero rise with IREF, so each takes the largest IREF of the series at or below its upper end divided by 1.1. The 1.1 leaves room for the DAC's gain error and the feeds' mismatch beyond the 1.25 margin. The 110 °C rows are bound by the supply row. There the VDD current of the DAC, its dump and the replicas is (4 + (31 - code)/code) x 64 x IREF (DR17), so they sit low in their ranges: tt and ss 110 °C at the largest value of the series at or below 500 pA, and ff 110 °C, whose range starts at 1.35 nA, at the largest at or below 2.7 nA, about twice its lower end. At 494 pA the 7.7 pA of junction leakage that the window study found at 110 °C ("IREF Window of the Extracted Island", section 6) is 1.6% of the inv_1 current. The table is listed below, with the VDD term worked out from it.

| Row (process, °C) | IIN | Code | IREF (pA) | Range (pA) | IREF over lower end | Upper end over IREF | VDD term (nA) |
|---|---|---|---|---|---|---|---|
| tt -20 | 33 pA | 21 | 0.6768 | 0.379 to 0.756 | 1.79 | 1.12 | 0.194 |
| tt 27 | 3.3 nA | 19 | 61.23 | 7.68 to 68.2 | 7.97 | 1.11 | 18.2 |
| tt 110 | 22 nA | 23 | 494.1 | 267 to 9160 | 1.85 | 18.5 | 137.5 |
| ss -20 | 3.3 pA | 21 | 0.06768 | 0.0431 to 0.0751 | 1.57 | 1.11 | 0.0194 |
| ss 27 | 470 pA | 17 | 7.803 | 1.16 to 8.83 | 6.73 | 1.13 | 2.41 |
| ss 110 | 22 nA | 23 | 494.1 | 63.2 to 1900 | 7.82 | 3.85 | 137.5 |
| ff -20 | 470 pA | 19 | 8.721 | 4.68 to 9.87 | 1.86 | 1.13 | 2.59 |
| ff 27 | 22 nA | 26 | 558.6 | 63.7 to 621 | 8.77 | 1.11 | 149.9 |
| ff 110 | 100 nA | 27 | 2637 | 1350 to 42700 | 1.95 | 16.2 | 700.1 |

The generator study later set ff 110 °C to code 23 (2.246 nA, its section 5) and ss 110 °C to code 31 at the same IIN (666 pA, VDD term 170.5 nA), the latter because the startup bench's settle row at ss 110 °C 0.88 V took 106.0 us at 494 pA on signoff's corner ("Generator Operating Point", section 8); the figures of this report were made with the table above. The largest VDD term is 0.70 uA at ff 110 °C, which leaves 3.3 uA of the 4 uA row for the amplifiers, the IREF copies and the references' drain holds. The table reader (`designs/abbg/programming.tcl`) checks every line against the corners and temperatures of the specification and fails on a missing or second line, a garbled field, a code outside 1 to 31, a code below 16 on a 110 °C line, an IREF that code and IIN do not give, and an IREF outside its own range. Its 25 tests are in the project's test suite.

## 3 Runs

Every figure in this report comes from run S7 below, made on 2026-12-22 with ngspice 45, the combined SKY130A models, `.option gmin=1e-15` and one thread for each ngspice run, seven at a time. Runs S1 to S6 were earlier versions of the same study, kept here only for what they showed.

| Run | Netlists | Change against the run before |
|-----|----------|-------------------------------|
| S1 | extracted `portil_island`, `portil_prep` and `portil_nrep` of commit 844b75e | form b's dummy drains on 1 TOhm, and a kick of charge into each bulk node at the default tolerance |
| S2 | the same | form b's dummy drains on a resistor that tracks IREF, and the kick into the compensation capacitor |
| S3 | the same | a 10% step of both feeds instead of a kick, at a tolerance of 1e-5 |
| S4 | the same | the holds reconnected for the final operating point, runs of 40 linear estimates, and the step run in all three forms; stopped during the step runs, because the driver had left ngspice at two threads a run |
| S5 | the same | one thread for each ngspice run, where S1 to S4 had two, and seven runs at a time; stopped during the step runs, because the opened holds still drove their nodes and slowed the transients about 20 times |
| S6 | the same | the holds' gain set to zero while they are open; its rule compared only each form's slowest step, which was unsettled in every form, and so fell to form a |
| S7 | the same | the form picked by the fewest unsettled loops and then the slowest step; every figure equal to S6 |

The commands of run S7 were `make`, then `tclsh study/settle/run.tcl build/settle/s7 build/extracted/portil_island.spice build/extracted/portil_prep.spice build/extracted/portil_nrep.spice`. The driver writes its tables into `summary.txt` of the run folder, which is not committed.

Each point runs one AC deck (`ac.sp`) for each loop and form. A hold servoes the replica drain to VREF for the operating point and is inert at every analysis frequency, the bulk is driven through 1 F, and the deck writes the transfer H from the bulk to the error and the admittance Y of the bulk node with everything else free. The other bulk carries 3 pF to VSS. The loop gain of a form is then T = -gm H / (Y + 1/(R + 1/(sC))), broken at the input of the ideal transconductor, which is exact because that input draws no current. The study's script (`settle.tcl`, with 62 tests) reads the runs, finds the crossover and the phase margin, and picks g and r for each form from a grid of 43 values of g (0.01 to 100000 per volt) and 37 values of r (0 and 1 mV to 1000 V), six a decade. A pair qualifies when every one of the 54 loops (27 points, two loops) crosses 0 dB exactly once with 60 degrees or more. Among those, the pair with the shortest slowest linear settle time is kept. The linear settle time is 5 / (2 pi fc), the five time constants of Portil Architecture section 7.2.

The step deck (`step.sp`) closes both loops with the chosen g and r. It steps both feeds up by 10% at once, which moves each bulk by 19 to 56 mV, and reads the time after which each bulk stays within 1% of its largest distance from its final value. The final value comes from a second operating point with the stepped feeds and the holds reconnected. A bulk that ends the run more than 1% of its step away from it counts as not settled.

## 4 Bulk-to-Drain Transfer

The transfer from each bulk to its replica drain falls from gmb/gds at a drain pole and then flattens at a right-half-plane zero, where the bulk-to-drain capacitance feeds the bulk forward with the opposite sign to gmb (DR18). The script reads the -3 dB point and the frequency where the phase falls through 45 degrees, and solves the pole and the zero from both, taking the transfer as one pole and one zero. At every row the supply with the lowest gmb/gds is 0.88 V for both loops. The transfer at that supply is listed below from run S7.

| Row (process, °C) | P gmb/gds | P pole (Hz) | P zero (Hz) | N gmb/gds | N pole (Hz) | N zero (Hz) |
|---|---|---|---|---|---|---|
| tt -20 | 3.62 | 198 | 1318 | 0.767 | 406 | 812 |
| tt 27 | 3.28 | 15890 | 95090 | 1.46 | 25540 | 91290 |
| tt 110 | 2.17 | 129000 | 548000 | 0.882 | 204000 | 458100 |
| ss -20 | 6.04 | 13.4 | 144 | 0.838 | 39.1 | 80.1 |
| ss 27 | 5.54 | 1384 | 13580 | 1.45 | 3251 | 10940 |
| ss 110 | 4.07 | 79580 | 584900 | 1.74 | 151800 | 595700 |
| ff -20 | 1.58 | 4794 | 14510 | 0.70 | 5167 | 10250 |
| ff 27 | 1.46 | 258200 | 716900 | 1.59 | 226500 | 944000 |
| ff 110 | 1.10 | 1229000 | 2783000 | 0.786 | 1135000 | 2452000 |

The N loop at 0.88 V is the weak one. Its gmb/gds falls to 0.70 (ff -20 °C), because VBULKN sits far in reverse there (-1.38 V), and its zero lies only 2.0 to 2.3 times above its pole at tt, ss and ff -20 °C and at tt and ff 110 °C. No loop that keeps 60 degrees can cross much above half its zero, so no form that leaves the feed-forward in place can settle the N loop faster than about 5 / (2 pi fz / 2).

The transfer at the point of the plan's own study (tt -20 °C, 0.8 V, 0.5 pA a unit, P loop) was run once more on the extracted island and is compared below with that study, whose figures Portil Architecture section 7.2 quotes.

| Figure | Plan's study (schematic, 50 fF on DP) | Run S7 (extracted island) |
|---|---|---|
| gmb/gds | 4.02 (12.09 dB) | 4.02 |
| -3 dB point | 107.2 Hz | 147.3 Hz |
| phase through 45 degrees | 1413 Hz | 1306 Hz |
| pole, solved | 106.4 Hz (from the two readings) | 144.5 Hz |
| zero, solved | 1215 Hz (from the two readings) | 1046 Hz |

The gain agrees, because both runs hold the same channel at the same bias. The pole is 36% higher on the extracted island because DP carries less capacitance there. The plan's study adds 50 fF on DP, while the extraction gives DP 27.2 fF of wiring (10.9 fF to VDD, 11.8 fF to VREF, 4.4 fF to VBULKP and 0.1 fF to VBULKN). The ratio of the two poles puts the devices' own share of DP's capacitance near 36 fF, if gds is the same in both. The zero is 14% lower on the extracted island, which a bulk-to-drain capacitance 16% larger would give. The extraction adds 4.4 fF of wiring between DP and VBULKP, and the drawn drain junction is 0.27 um² against the plan's 0.26 um². The plan's zero of 1.4 kHz is the 45 degree reading, which lies above the zero by about (f45 + fp)/(f45 - fp), 1.16 at this point, because the pole still lags by less than 90 degrees there.

## 5 Forms

The grid gave the g and r below for each form, with the smallest phase margin over all 54 loops and the slowest linear settle time.

| Form | g (1/V) | r (V) | Least margin (degrees) | Slowest linear time | Slowest loop |
|---|---|---|---|---|---|
| a | 1.468 | 6.813 | 60.5 | 183 ms | ss -20 °C 0.88 V, N |
| b | 68.13 | 0.01 | 62.1 | 57.2 ms | ss -20 °C 0.88 V, N |
| c | 68.13 | 14.68 | 60.1 | 45.1 ms | ss -20 °C 0.88 V, N |

The crossover fc (Hz), the phase margin (degrees) and the linear settle time t (us) of every form at the slowest supply of each row and loop are listed below from run S7.

| Row, loop | fc a | pm a | t a | fc b | pm b | t b | fc c | pm c | t c |
|---|---|---|---|---|---|---|---|---|---|
| tt -20, P | 74.2 | 73.7 | 10730 | 428 | 73.6 | 1858 | 216 | 78.4 | 3682 |
| tt -20, N | 40.2 | 89.9 | 19780 | 124 | 102.3 | 6403 | 162 | 78.1 | 4920 |
| tt 27, P | 6017 | 72.7 | 132 | 32680 | 73.0 | 24.4 | 19430 | 75.7 | 41.0 |
| tt 27, N | 6682 | 78.2 | 119 | 20820 | 92.0 | 38.2 | 26190 | 71.0 | 30.4 |
| tt 110, P | 38480 | 75.2 | 20.7 | 188500 | 76.3 | 4.22 | 126300 | 74.4 | 6.30 |
| tt 110, N | 34840 | 83.9 | 22.8 | 97480 | 92.3 | 8.16 | 148600 | 69.7 | 5.36 |
| ss -20, P | 9.72 | 64.7 | 81900 | 47.4 | 64.9 | 16800 | 25.6 | 77.2 | 31120 |
| ss -20, N | 4.36 | 90.3 | 182500 | 13.9 | 102.5 | 57210 | 17.7 | 77.1 | 45090 |
| ss 27, P | 1036 | 62.2 | 768 | 4704 | 64.5 | 169 | 2803 | 75.0 | 284 |
| ss 27, N | 828 | 78.6 | 961 | 2639 | 92.3 | 302 | 3326 | 70.1 | 239 |
| ss 110, P | 54460 | 61.2 | 14.6 | 216500 | 62.9 | 3.68 | 158600 | 71.1 | 5.02 |
| ss 110, N | 56130 | 72.5 | 14.2 | 167900 | 81.3 | 4.74 | 232900 | 63.9 | 3.42 |
| ff -20, P | 505 | 86.6 | 1575 | 4109 | 96.6 | 194 | 2241 | 79.7 | 355 |
| ff -20, N | 537 | 90.0 | 1481 | 1439 | 101.1 | 553 | 2064 | 78.1 | 386 |
| ff 27, P | 30640 | 85.8 | 26.0 | 218100 | 93.9 | 3.65 | 133600 | 77.7 | 5.96 |
| ff 27, N | 66150 | 76.5 | 12.0 | 206900 | 90.8 | 3.85 | 246000 | 72.3 | 3.24 |
| ff 110, P | 115500 | 88.1 | 6.89 | 767800 | 98.4 | 1.04 | 571200 | 76.5 | 1.39 |
| ff 110, N | 183300 | 85.1 | 4.34 | 465700 | 93.2 | 1.71 | 773000 | 70.4 | 1.03 |

Form a crosses at 0.05 to 0.08 of the N loop's zero and is the slowest everywhere. Forms b and c cross 3 to 8 times higher. By linear estimate form b is faster on every P loop, whose zero it removes, and form c on every N loop, because its common-gate device moves the N drain pole well above the crossover. The least margins in the table are at ss 27 °C and ss 110 °C, and the slowest loop in every form is the N loop at ss -20 °C. The least margin over all 54 loops can lie at another supply than the one shown.

The r that the grid picks for forms a and c puts the compensation zero 1/(2 pi R C) far below the crossover, by 197 times in form a and 1370 times in form c at tt 27 °C for the P loop. At the crossover the 3 pF then carries no signal, and the loop integrates on the bulk's own capacitance. This is shown by the hand calculation below, at tt 27 °C 0.88 V for the P loop in form a. The crossover in form b is set by R against the bulk's own capacitance, and the residual feed-forward of the dummy (|H| of 0.003 to 0.04 at high frequency) stops r from rising further, because gm x R x |H| must stay below 1.

## 6 Hand Calculation of One Crossover and Margin

At tt 27 °C 0.88 V, run S7 gives the P loop gmb/gds = 3.28, a drain pole fp of 15.89 kHz, and a bulk capacitance of 0.46 pF (the imaginary part of Y over 2 pi f at 6.3 kHz). In form a, gm = 1.468 x 64 x 61.23 pA = 5.753 nS and R = 6.813 / (64 x 61.23 pA) = 1.74 GOhm. Near 6 kHz the series branch is nearly all R (1/(2 pi f C) is 8.8 MOhm), and 1/(2 pi f Cb) is 58 MOhm, so the bulk impedance is that of Cb within about 3%. The loop gain is then |T| = gm (gmb/gds) / (2 pi f Cb sqrt(1 + (f/fp)²)), and gm (gmb/gds) / (2 pi Cb) = 18.87 nS / 2.89 pF = 6.53 kHz. Solving f sqrt(1 + (f/15.89 kHz)²) = 6.53 kHz gives a crossover of 6.10 kHz, against 6.02 kHz from the script, 1.3% apart. The zero at 95 kHz changes the gain at 6 kHz by 0.2%.

The margin follows from the same figures. At 6.02 kHz the transfer lags by atan(f/fp) + atan(f/fz) = 20.7 + 3.6 degrees, so its phase is 155.6 degrees. The bulk admittance is 17.5 nS of capacitance and 2.33 nS of conductance, which is the 0.58 nS of R and the 1.75 nS real part of Y at 6.3 kHz (the bulk's loss through the bulk-to-drain capacitance into DP). Its impedance is therefore at -82.4 degrees, and T = -gm H Z has a phase of 180 + 155.6 - 82.4 - 360 = -106.8 degrees, a margin of 73.2 degrees against 72.7 degrees from the script.

## 7 Transient Step

The 10% feed step was run in all three forms with their chosen g and r, at the slowest supply of each row. The settle times against the linear estimates are listed below from run S7, in us.

| Row, loop | linear a | step a | linear b | step b | linear c | step c |
|---|---|---|---|---|---|---|
| tt -20, P | 10730 | not settled | 1858 | 3613 | 3682 | 3992 |
| tt -20, N | 19780 | not settled | 6403 | 7437 | 4920 | not settled |
| tt 27, P | 132 | not settled | 24.4 | 34.4 | 41.0 | 43.7 |
| tt 27, N | 119 | not settled | 38.2 | 47.3 | 30.4 | 55.9 |
| tt 110, P | 20.7 | not settled | 4.22 | 3.63 | 6.30 | not settled |
| tt 110, N | 22.8 | not settled | 8.16 | 7.42 | 5.36 | not settled |
| ss -20, P | 81900 | not settled | 16800 | 2023000 | 31120 | not settled |
| ss -20, N | 182500 | not settled | 57210 | not settled | 45090 | not settled |
| ss 27, P | 768 | 14720 | 169 | 209 | 284 | 271 |
| ss 27, N | 961 | not settled | 302 | 374 | 239 | 287 |
| ss 110, P | 14.6 | not settled | 3.68 | 4.63 | 5.02 | not settled |
| ss 110, N | 14.2 | not settled | 4.74 | 2.90 | 3.42 | not settled |
| ff -20, P | 1575 | 62690 | 194 | 577 | 355 | 498 |
| ff -20, N | 1481 | not settled | 553 | 653 | 386 | not settled |
| ff 27, P | 26.0 | not settled | 3.65 | 8.87 | 5.96 | 7.01 |
| ff 27, N | 12.0 | not settled | 3.85 | 4.79 | 3.24 | 7.90 |
| ff 110, P | 6.89 | not settled | 1.04 | 2.04 | 1.39 | 1.19 |
| ff 110, N | 4.34 | not settled | 1.71 | 1.72 | 1.03 | 1.31 |

"Not settled" means that the bulk still lay more than 1% of its step from its final value at the end of a run of 40 linear estimates. This is the case in 16 of the 18 loops in form a, 8 in form c and 1 in form b. Forms a and c leave a slow tail, because their zero resistor is so large that the 3 pF charges through it long after the crossover. While it charges, the amplifier must carry the current R takes, which needs an error at the drain, so a part of about 1/(g r |H|) of the step stays on the bulk and decays only with the time constant of R and C. In form a g r is 10 and |H| at that frequency is 0.7 to 6, so the tail is a few percent of the step. In form c the error is read at the common-gate device, where |H| is only gmb/gcg (0.1 to 0.25), and the tail is about 1%. Form b uses an r of only 0.01 V, the compensation zero sits close to the crossover, and its steps follow the linear estimates within a factor of 3, except for the P loop at ss -20 °C. There the run settles only after 2.0 s, because the doublet at the zero of R and C (about 7 ms) leaves a tail just above 1%.

The linear estimate of five time constants at the crossover is therefore a fair guide in form b and misleading in forms a and c, where the grid favoured a zero resistor that the linear estimate does not punish.

## 8 Settle Rows at -20 °C and at ss 27 °C

This study is the first recorded attempt at the rows below. Each needs the bulks settled within 100 us after power-up, and the chain start-up and the slew come before the linear settling (Portil Architecture, section 7.2), so a linear settle time above 100 us alone misses the row.

The best figure of each row, the later of its two bulks, is listed below with the form that gives it. The chain start-up and the slew would add to every figure.

| Row | Chosen form b | Best of the three forms | Within 100 us | Factor short |
|---|---|---|---|---|
| tt -20 °C | 7437 us | 7437 us (b) | no | 74 |
| ss -20 °C | N not settled in 2.3 s | no form settles both bulks, form c's linear estimate is 45.1 ms | no | more than 450 |
| ff -20 °C | 653 us | 653 us (b) | no | 6.5 |
| ss 27 °C | 374 us | 287 us (c) | no | 2.9 |

None of the four rows can settle within 100 us in any form tried, even with ideal amplifiers. The reasons are the same at each row. The drain pole and the zero scale with IREF, and IREF already sits within 1.11 to 1.13 of the top of each row's range (section 2), so no more current is available. At ss 27 °C the N loop's zero is 10.9 kHz and its pole 3.3 kHz, so a loop that keeps the zero (forms a and c) cannot cross above about 5.5 kHz, which is 145 us of linear settling. Form b removes the zero, but its crossover is then held by the zero resistor against the bulk's own 0.2 to 0.5 pF, and the dummy's residual feed-forward keeps r from rising. At ff -20 °C IREF is about that of ss 27 °C (8.72 against 7.80 pA), but the N loop's gmb/gds falls to 0.70 and its zero to twice its pole. At tt -20 °C and ss -20 °C IREF is 1/11.5 and 1/115 of that at ss 27 °C, and the poles and zeros fall with it.

The ways still open are the plan's attempts of Portil Architecture section 7.2 that this study did not run: a larger compensation capacitor with gm scaled up by the same factor (which moves the bulk's own capacitance away from the zero resistor in form b), shared-drain replica units that halve the bulk-to-drain capacitance, and a start-up that presets each bulk near its final value. These are the candidates for the second and third recorded attempts at these rows.

## 9 Choice for the Loop Design

The loops will be drawn in form b, because it is the form that settles all but one of the 18 loops stepped within 40 linear estimates while keeping 60 degrees at every point, and its steps follow its linear estimates. The only loop it leaves unsettled is the N loop at ss -20 °C, which no form settles. Form c is faster by linear estimate at the slowest point (45.1 against 57.2 ms) and settles ss 27 °C sooner (287 against 374 us), but it leaves 8 loops unsettled, including both loops at ss 110 °C and tt 110 °C, whose rows it would otherwise meet. The driver picks the form with the fewest unsettled loops and then the shortest slowest step.

The figures of form b that the loop design must reproduce are listed below.

| Item | Value | At tt 27 °C (IREF 61.23 pA) |
|---|---|---|
| amplifier gm | 68.13 x 64 x IREF | 267 nS |
| zero resistor | 0.01 V / (64 x IREF) | 2.55 MOhm |
| compensation capacitor | 3 pF to VSS | 3 pF |
| dummy array | one extracted `portil_prep` and one `portil_nrep`, off, on the bulks | |
| dummy drain bias | 1.0 V / (64 x IREF) for P, 0.5 V / (64 x IREF) for N, to VREF, leakage cancelled | 255 MOhm, 128 MOhm |
| least phase margin | 62.1 degrees over 54 loops | 73.0 (P), 92.0 (N) |

A gm of 68 x 64 x IREF from a differential pair in weak inversion needs a tail of about 2 x 1.3 UT x 68 x 64 x IREF, about 290 x IREF at 27 °C. At ff 110 °C (2.64 nA) that is about 0.77 uA for each amplifier, which with the 0.70 uA VDD term of section 2 leaves about 1.7 uA of the 4 uA row for the references and copies. The reference input of each amplifier must be biased at VREF without the dummy's leakage moving it, which the study did with an ideal current. The zero resistor grows to 2.3 GOhm at ss -20 °C, so at the cold rows the 3 pF holds its bulk only on a millisecond scale, and the start-up design cannot count on it against the coupling between the bulks in the first microseconds (DR13).

## 10 Not Covered

The following are outside this study:
- Every amplifier is an ideal transconductor with no pole, no offset, no output limit and no slew limit, and the zero resistor and the bias of form b are ideal. The amplifiers' own poles will lower the margins of section 5.
- The other bulk carries only its 3 pF during the AC runs, so the coupling between the two loops through the 91 fF between the bulks is not in the loop gains.
- C stays at 3 pF. A larger C with gm scaled up by the same factor moves the bulk's own capacitance further from the compensation, which was not run.
- No start-up, slew, mismatch or Monte Carlo was run, and the load cells' inputs sit at VREF from ideal sources.
- The phase margin is held at every supply, but the tables show each row only at its slowest supply.
