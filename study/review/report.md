# Review of IREF choice and P loop compensation

## 1 Design

The body-bias generator holds two replica loops. The P loop drives the n-well VBULKP of 64 parallel pfet_01v8_hvt units (W 1.0 um, L 0.15 um) whose source is at VDD, gate at VREF = VDD/2 and drain DP sinks 64 x IREF. The N loop drives VBULKN of 64 nfet_01v8 units (W 0.65 um, L 0.15 um) in the same way. The allowed body range is -1.95 V to +0.3 V for VBULKN and VDD - 0.1 V to VDD + 1.95 V for VBULKP. The second review of the plan raised two cases, tested here at tt and 27 C only.

## 2 Setup

All runs use ngspice 45, the SKY130A combined model library at corner tt, 27 C and `.option gmin=1e-15`. Each deck sets one thread. Logs go to /tmp/review and no waveform or raw file is written. Each run takes about 5 s.

The two commands below produced every figure in this report.

| Figure source | Command |
|---|---|
| Section 3 | `cd study/review && ngspice -b iref_room.sp > /tmp/review/iref_room.log 2>&1 && grep RESULT /tmp/review/iref_room.log` |
| Section 4 | `cd study/review && ngspice -b loop_p.sp > /tmp/review/loop_p.log 2>&1 && grep RESULT /tmp/review/loop_p.log` |

## 3 Case 2, IREF window

### 3.1 Method

The deck iref_room.sp holds one schematic nfet_01v8 (W 0.65, L 0.15, ad=as=0.17, pd=ps=1.82) and one pfet_01v8_hvt (W 1, L 0.15, ad=as=0.26, pd=ps=2.52). Drain and gate sit at VDD/2. The N body is swept from -1.95 V to +0.3 V and the P body from VDD - 0.1 V to VDD + 1.95 V in 5 mV steps, for VDD of 0.72, 0.80 and 0.88 V. The current is read at the drain terminal, so drain junction leakage is included. The common window runs from the larger of the two minima to the smaller of the two maxima. An IREF fits when it is at least 1.25 times the lower end and at most the upper end divided by 1.25.

### 3.2 Results

The drain current of each device at the ends of its body range is listed below. In every run the minimum fell at the reverse end and the maximum at the forward end.

| VDD (V) | N min (pA) | N max (nA) | P min (pA) | P max (pA) | Window low (pA) | Window high (pA) |
|---|---|---|---|---|---|---|
| 0.72 | 0.425 | 2.99 | 0.0087 | 85.3 | 0.425 | 85.3 |
| 0.80 | 1.62 | 8.34 | 0.026 | 265 | 1.62 | 265 |
| 0.88 | 6.14 | 22.8 | 0.094 | 781 | 6.14 | 781 |

The N unit sets the lower end and the P unit sets the upper end at all three supplies. The room on each side of the two candidate currents follows. Room below is IREF over the window low and room above is the window high over IREF.

| VDD (V) | 100 pA room below | 100 pA room above | 100 pA fits | 60 pA room below | 60 pA room above | 60 pA fits |
|---|---|---|---|---|---|---|
| 0.72 | 235 | 0.85 | no | 141 | 1.42 | yes |
| 0.80 | 61.6 | 2.65 | yes | 37.0 | 4.42 | yes |
| 0.88 | 16.3 | 7.81 | yes | 9.76 | 13.0 | yes |

These ends agree to three digits with the window sweep of the plan (Portil Architecture, section 3), which was a separate run of the same devices (0.425 pA and 85.3 pA at 0.72 V, 1.62 pA and 265 pA at 0.8 V, 6.14 pA and 781 pA at 0.88 V).

Across the three supplies the common window is 6.14 pA (N at 0.88 V) to 85.3 pA (P at 0.72 V). The single IREF range at 27 C that holds at all three supplies with the 1.25 margin is given below.

| Quantity | Value |
|---|---|
| Lowest IREF with margin | 7.68 pA |
| Highest IREF with margin | 68.2 pA |
| Geometric centre | 22.9 pA |
| Room at each end for the centre | 3.73 |

### 3.3 Verdict

Case 2 holds. The window at 0.72 V ends at 85.3 pA so 100 pA is out of reach, and 60 pA fits all three supplies with at least 1.42 above and 9.76 below. Any IREF from 7.7 pA to 68 pA holds at 27 C with the 1.25 margin.

## 4 Case 3, P loop compensation

### 4.1 Method

The deck loop_p.sp includes the extracted P replica array (64 units, shorted dummies and wiring capacitances) at 0.8 V. DP is loaded by an ideal 6.4 nA sink and the gates sit at 0.4 V. The amplifier is a VCCS of transconductance GM from (DP - VREF) into the bulk node, with CB = 3 pF to VSS through RZ. RZ is 1 mOhm where no zero is wanted. The closed loop operating point is found first.

The loop is broken at the bulk by double injection. A voltage source sits in series between the amplifier output and the replica bulk, and a current source feeds the replica bulk. The two runs are combined as T = (Tv Ti - 1)/(Tv + Ti + 2). Voltage injection alone reads 0.81 dB high at 1 Hz, because the replica bulk load is about a tenth of CB. As a check the loop is also broken at the VCCS input, which draws no current and so gives an exact break. Both breaks agree to every printed digit. The AC sweeps run from 1 Hz to 10 MHz at 20 points per decade. DC gain is read from the input break at 1 nHz, where the phase is 0.

The DP pole is the -3 dB point of V(DP)/V(bulk). The 60 degree limit is the frequency where the loop phase reaches -120 degrees, which is the highest crossover with 60 degrees for that loop shape. The settling figure is five time constants of a single pole at the crossover, 5/(2 pi fc). It is computed and not simulated.

For the raised GM the loop gain at 11.37 kHz (5 time constants in 70 us) was read at GM = 5 nS and GM was scaled by its inverse in one step. For the zero case RZ was set to 1/(2 pi fDP CB) and GM was scaled the same way.

### 4.2 Operating point

The closed loop operating point and the small signal values of one replica unit are listed below.

| Quantity | Value |
|---|---|
| V(DP) | 0.400027 V |
| V(bulk) | 0.8571 V (VDD + 57 mV) |
| Unit drain current | 100 pA |
| Unit gmb | 0.601 nS |
| Unit gds | 0.155 nS |
| Unit gm | 2.78 nS |
| Unit gmb/gds | 3.88 |
| Array V(DP)/V(bulk) at 1 Hz | 3.88 |
| Replica bulk load at 1 kHz | 0.292 pF |
| DP capacitance from pole, 64 gds/(2 pi fDP) | 61.9 fF |

The unit gmb and gds come from the device probes of unit x0. The array ratio from AC agrees, so junction conductances do not change the ratio. The bulk load of 0.292 pF is measured with DP free to move as in the loop, so it is not the static bulk capacitance quoted in ABBG Design Review, section 2, DR2.

### 4.3 Loop gain

The loop gain at the bulk break for the three runs is listed below.

| Run | GM (nS) | RZ | DC gain (dB) | Gain at 1 Hz (dB) | Crossover (kHz) | Phase margin (deg) | 5 time constants (us) | DP pole (kHz) | 60 degree limit (kHz) |
|---|---|---|---|---|---|---|---|---|---|
| A | 5.00 | none | 89.2 | 59.4 | 0.940 | 87.6 | 847 | 25.5 | 12.6 |
| B | 65.9 | none | 111.6 | 81.8 | 11.37 | 62.7 | 70.0 | 25.5 | 12.6 |
| C | 60.6 | 2.08 MOhm | 110.9 | 81.1 | 11.38 | 84.6 | 70.0 | 25.5 | 72.0 |

The DC gain is set by the conductance of the replica bulk node, since the ideal VCCS has no output conductance. The output conductance of a real amplifier would lower it.

### 4.4 Claim against simulation

The review's figures and the simulated ones are compared below.

| Claim | Review | Simulated |
|---|---|---|
| Replica gmb/gds | 10 | 3.88 |
| Crossover at 5 nS and 3 pF | 2.7 kHz | 0.940 kHz |
| Five time constants at 5 nS | 300 us | 847 us |
| DP pole | about 13 kHz at k = 16 | 25.5 kHz at k = 64 |
| Crossover limit for 60 degrees | near 15 kHz | 12.6 kHz |
| Phase margin at 11 kHz, no zero | not stated | 62.7 deg |
| Ratio 7 times lower | 2.1 kHz, 370 us | not simulated |

As a hand check, a single-pole loop crosses at (gmb/gds) GM / (2 pi (CB + Cbulk)) = 3.88 x 5 nS / (2 pi x 3.29 pF) = 0.939 kHz, against 0.940 kHz simulated. Without the replica bulk load of 0.29 pF it would be 265 Hz x 3.88 = 1.03 kHz. The spread of 7 in gmb/gds is the one stated in ABBG Design Review, section 2, DR3, and was not simulated here.

### 4.5 Verdict

Case 3 does not hold as stated. At tt 27 C and 0.8 V the replica gmb/gds is 3.88 and not 10, so GM = 5 nS into 3 pF crosses at 0.94 kHz and needs 847 us for five time constants. GM = 65.9 nS gives 11.4 kHz with 62.7 degrees, so 60 degrees are met there without a zero. The limit for 60 degrees is 12.6 kHz and not 15 kHz. With RZ = 2.08 MOhm the margin at 11.4 kHz is 84.6 degrees.

## 5 Scope

The table below states what was and was not simulated.

| Simulated | Not simulated |
|---|---|
| Case 2 with one schematic N unit and one P unit at tt 27 C, VDD 0.72, 0.80, 0.88 V | Case 2 at ss, ff, -20 C or 110 C |
| Case 3 with the extracted P array of 64 units at tt 27 C 0.8 V | The N loop, other corners, temperatures and supplies |
| Loop gain with an ideal VCCS amplifier and ideal sink | A transistor level amplifier, its output conductance and poles |
| Settling as 5/(2 pi fc) from the AC crossover | Any transient settling run |
| | Arrays with k = 16 |
| | N-well to substrate leakage (the extracted netlist holds only a capacitance there) |
