===================
ABBG Design Review
===================

1 Method
========

The plan of the generator was reviewed before any design work, against the requirements alone. The reviews worked concrete cases through it (headroom, range, stability and start-up at the worst corner) with hand calculations and short ngspice runs at schematic level, and reported only faults that they could show. The plan was then fixed without easing any requirement. A later round of cases and the runs made on them here are in section 3, the review of the revised plan in section 4, the review of the loops at transistor level in section 5, that of their large-signal path in section 6, that of the IREF chain in section 7, that of the start-up circuit in section 8 and that of the typical row's speed and the layout plan in section 9.

2 First Review
==============

The findings of the first review are listed below, most serious first. The last column names the test or run that covers each finding, and the part of the work that brings it where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - IREF copies from a thick PMOS mirror on VDDBB sit about 2 V below the diode in VSD and run 11 to 85% high at tt 27 °C 0.8 V, so every inv1_current row fails.
     - critical
     - The copies come from VDD through long-channel pfet_01v8, where the diode's VSG and each copy's VSD both sit near VREF.
     - op bench (``benches/op.tcl``) in ``signoff run``, printing ``dp_feed_ratio`` and ``dn_feed_ratio``. The copies are pfet_01v8_lvt on VDD with every reference drain held at VREF. On the extracted island ("Generator Operating Point", run X2) both are 0.988 to 1.021 at the 27 points; on the schematic they stay within 0.987 to 1.006 outside ss -20 °C, where the schematic's P loop does not regulate.
   * - DR2
     - The extracted bulks hold only 0.06 pF (VBULKN) and 0.14 pF (VBULKP). An amplifier that can slew 100 nA crosses at 470 kHz with a negative phase margin.
     - critical
     - A bulk capacitor of a few pF to VSS on each bulk, amplifiers of a few nS with a separate slew path.
     - loop bench (``benches/loop.tcl``) in ``signoff run``, rows ``loop_margin_*``: 60 degrees or more on both loops at the nine process and temperature points and three supplies, on the schematic. Each bulk carries 2.9 pF of MIM capacitor and the amplifiers a separate slew path ("Replica Loops at Transistor Level", sections 1 and 3, runs L1 and L2). On the extracted top it comes with the top layout.
   * - DR3
     - The settling budget does not close. Chain start-up, slew and linear settling add to 132 us, and the replica gmb/gds spreads 7 times across the window.
     - critical
     - k = 64, a 70 us design target split into start-up, slew and five time constants, amplifier gm that tracks the replica.
     - loops study, section 5: 10% feed steps at all 27 points and releases from the hold at 0.8 V on the schematic (run L1). The startup bench (``benches/startup.tcl``) runs in ``signoff run`` at all 27 points on the schematic of ``portil_abbg``, rows ``settle_*``: the four warm rows settle within 100 us (21 to 93 us, run S5; 19 to 93 us in ``signoff run`` S7 on signoff's corners, with the table's ss 110 °C line at code 31 after run S6 gave 106.0 us there at code 23), tt 27 °C and the four cold rows do not; on the extracted top it comes with the top layout.
   * - DR4
     - The DAC reference node, charged by IIN alone through every unit gate, takes 37 to 270 us to settle. Until the sinks conduct, a biased amplifier drives its bulk toward the wrong rail.
     - critical
     - A start-up circuit that injects current until the mirrors conduct, amplifiers disabled and bulks held at zero bias until IREF flows, IIN stepped with the supplies.
     - startup bench (``benches/startup.tcl``) in ``signoff run``, which prints ``iref_99_us``, the time at which IREF reaches 99% of its final value, and ``enable_us`` beside ``bulk_settle_us``. The start-up circuit (``portil_startup``, section 8) injects into the DAC and N reference gates, holds the P reference off until the DAC conducts, and keeps the bulks held until IREF and the amplifiers' bias are present. IREF reaches 99% at 2.1 to 7.9 us at the four warm rows and at 39 to 43 us at tt 27 °C, and not within 200 us at the four cold rows (generator study, run S5). The DAC's mirror array is laid out with a unit of W 0.5 um by L 2 um, and on the extracted array its reference node alone has a time constant of 3.0 us at tt 27 °C, 19.5 us at ss 27 °C and 219 us at tt -20 °C ("Reference Node of the DAC Mirror Array", run M1).
   * - DR5
     - Thin-oxide devices see more than 1.95 V: DAC switches under a 2.5 V node, MNR drains at 3.2 V when the feed cannot be sunk, bulks railed at code 0.
     - major
     - DAC and mirrors on VDD, DP and DN clamped, amplifier outputs clamped to the rated body range.
     - device-voltage check (``checks/voltage.tcl``, tests ``voltage-*``): ``make voltage`` on every op run of ``signoff run`` and the generator study's runs at codes 0, 16 and 31 (run X2). No device is over its limits at the programmed code; at code 0 with EN high and at code 31 some are (pending row ``portil:check:device_voltage``). The startup runs come with the startup bench.
   * - DR6
     - The first body range lay outside the range where the models are valid, and the window counted on it (17 points for 100 pA instead of 11).
     - major
     - Body range held to VBS +0.3 to -1.95 V (nfet_01v8) and -0.1 to +1.95 V (pfet_01v8_hvt) by clamps, window restated.
     - window study on the extracted island ("IREF Window of the Extracted Island", sections 3 and 4). Every row has a range, and each end lies within 1% of the plan's, except the lower end of ss 27 °C (1.16 pA against the plan's rounded 1.2 pA). The loops bench prints VBULKP and VBULKN at every point, and at the programmed IREF both lie within the body range at all 27 points (loops study, section 3). The clamps are not built (pending row ``portil:cell:bulk_clamp``).
   * - DR7
     - At 0.35 V of PMOS forward bias (ss 27 °C 0.72 V) the source junction passes 40 pA beside 100 pA of channel current, which the loop does not see.
     - major
     - Forward bias limited to 0.1 V by the valid range, window computed from drain current.
     - window study, section 6: at ss 27 °C 0.88 V, with VBULKP 84 mV below VDD, the inv_1 supply current is within 0.1% of its channel current. The loops bench prints the inv_1 supply current against IREF and the source junction's share of it at every point (loops study, section 3). The op bench does the same on the whole generator with the IREF chain.
   * - DR8
     - The P feed passes one more mirror than the N feed and is 3.4% high at ss 110 °C 0.88 V, which alone moves the inv_1 output by 11.6 mV.
     - major
     - Feeds matched within 1% with equal drain voltages, output budget restated at 2.9%.
     - op bench in ``signoff run``, ``feed_imbalance_pct``. The P feed has the extra mirror, and with every drain at VREF the feeds agree within 0.02% at ss 110 °C 0.8 and 0.88 V and tt 110 °C 0.8 V on the schematic, and within 0.16% on the extracted island (run X2).
   * - DR9
     - At 110 °C the PMOS source junction carries 9 to 11% of the channel current, so the inv_1 supply current reads low against the drain current the loop regulates.
     - major
     - Servo the current that the row measures, or budget the term with a number.
     - window study, section 6: on the extracted island the source share at tt and ss 110 °C is 4.0%, and with the replica's drain leakage the inv_1 supply current reads 7.7% below IREF at 100 pA (5.7% for inv_4). At the programmed 494 pA the loops bench on the extracted island (run L2) reads the inv_1 current 0.44 to 0.54% above IREF at tt 110 °C and 0.06 to 0.08% below at ss 110 °C, with a source share of 0.78%.
   * - DR10
     - VBULKN can end near 0 V, where a band of 1% of its final value vanishes and no response settles.
     - major
     - The settle band is 1% of each bulk's largest distance from its final value after t = 0.
     - ``settling::settle_time`` (``benches/settling.tcl``), which the startup bench calls, with tests ``settling-*`` in ``tests/settling.test``: ``settling-zero-final`` and ``settling-overshoot`` (a bulk that ends at 0 V, and one that overshoots), and ``startup-settle-zero-final`` in ``tests/startup.test``. The band is 1% of the largest distance from the final value after t = 0.
   * - DR11
     - The study's cold lower window edge was ngspice's default gmin of 1 pS across 2.8 V, not device leakage.
     - minor
     - gmin of 1e-15 in the study and in every bench.
     - ``signoff/abbg.toml`` sets ``gmin=1e-15`` in its spice options, so every signoff simulation uses it. The window study on the extracted island runs with it too, and its section 3 gives the floor that remains (about 2.3 fA a unit at the reverse ends).
   * - DR12
     - The kit cells' own mismatch spreads the inv_1 current by 0.50 of its mean, against 0.033 in the stretch row. A DAC unit large enough for DNL slows the reference start-up to 187 to 269 us.
     - minor
     - The inv_1 mismatch rows are stated as expected unmet, and the DAC unit is sized against start-up first.
     - op bench with 40 fixed-seed samples at tt 27 °C 0.8 V in ``signoff run``, on the schematic: the inv_1 current's spread is 0.512 of its mean, against the stretch row's 0.0333 (pending rows ``portil:stretch:inv1_current_*``). The dac bench comes with the DAC.
   * - DR13
     - At power-up the extracted coupling between the bulks lifts VBULKN to +0.25 V within 0.3 us and forward-biases the isolated p-well.
     - minor
     - Bulk capacitors to VSS dominate the coupling, and the bulks are held at zero bias until IREF flows.
     - startup bench in ``signoff run``, ``vbulkn_high_v`` and ``bulk_gap_min_v``. With the bulk capacitors to VSS and the hold on from power-up, VBULKN rises to 0.08 to 0.18 V at most while the supplies ramp over 1 us, inside the body range, and VBULKP never falls below VBULKN (run S5).

3 Second Review
===============

A second review of the plan worked three cases from the plan and the specification without simulating. Each was run here with the shortest simulation that could show it, or taken as a rule for the part that is not built yet. The cases are listed below with their outcome. Cases 2 and 3 were run with the decks of the review study (study/review, "Review of IREF choice and P loop compensation", sections 3 and 4), at tt 27 °C with gmin of 1e-15.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Outcome and fix
     - Covered by
   * - 1
     - The settle figure compares each bulk with its own value at the end of the run. If the loops never start before the run ends, the bulks rest at VDD and VSS and the figure is a few microseconds. A bulk that creeps with a 600 us time constant also passes, because the band is taken from where it ends.
     - critical
     - Holds for the plan as written. No startup bench exists yet, so nothing was simulated. Rule for the startup bench: each bulk's final value is taken from the closed-loop DC operating point at the same corner and supply, and the bench fails when either bulk ends the transient more than 1% of its step away from it.
     - startup bench in ``signoff run``: the final values come from the op bench's closed-loop operating point at the same corner and supply, and a bulk that ends the run outside its band is reported as not settled with the run's length as its figure. Tests ``settling-stuck``, ``settling-creeping``, ``settling-creeping-outside`` and ``settling-creeping-inside`` (``tests/settling.test``), and the startup tests of a bulk stuck at its start and one ending outside its band (``tests/startup.test``).
   * - 2
     - At tt 27 °C 0.72 V the window ends at 85 pA, so 100 pA is out of reach, and each tt room row spans all three supplies.
     - major
     - Holds. The common window at 0.72 V is 0.43 to 85.3 pA. At 27 °C any IREF from 7.7 to 68 pA holds at 0.72, 0.8 and 0.88 V with the 1.25 margin. Rule for the window study: IREF is chosen for each temperature by whole rows met, not by points counted.
     - the IREF programming table of the generator, one line for each process corner and temperature within the row ranges of the window study ("Loop Settling on the Extracted Island", section 2), and the table reader's 25 tests, which fail on a missing line or an IREF outside its range. At the programmed IREF the loops alone, with ideal feeds, meet the output and current limits at all three supplies of 8 of 9 rows on the extracted island and 7 of 9 on the schematic ("Replica Loops at Transistor Level", section 3, runs L2 and L1). Whole rows on the generator come with the op bench in the IREF chain.
   * - 3
     - An amplifier of 5 nS into 3 pF is too slow for 100 us, and raising its gm meets the drain pole before 60 degrees of phase margin and the settling time can both be met.
     - major
     - Does not hold at tt 27 °C 0.8 V with k = 64. The extracted P array gives gmb/gds of 3.88, a drain pole of 25.5 kHz and a crossover of 0.94 kHz at 5 nS. A gm of 66 nS crosses at 11.4 kHz (five time constants in 70 us) with 62.7 degrees, and a 2.08 MOhm zero resistor raises that to 84.6 degrees. Across the window, with gm and the zero resistor tracking IREF, the settle study held 60 degrees at all 27 points and both loops in three forms (run S7, "Loop Settling on the Extracted Island", section 5). gmb/gds spreads from 0.70 to 7.7 over the 54 loops, and the lowest is at 0.88 V in every row.
     - settle study, run S7, with ideal transconductors; then the loop bench and the loops study with the transistor-level amplifiers ("Replica Loops at Transistor Level", section 5): the margin at the highest gmb/gds of each row (0.72 V) is 63 degrees or more on the extracted island, and the 10% step at the lowest (0.88 V) settles 2 to 13 times more slowly than the settle study's form b. Pending rows ``portil:review:loop_compensation`` and ``portil:review:p_loop_speed`` hold what is open.

4 Review of the Revised Plan
============================

The plan was revised when the window study showed that IREF must be programmed for each process corner and temperature, and the revision was reviewed once more in the same way. Its findings are listed below with the run or test that covers each, and the part of the work that brings it where that part is not built yet. The settle study is "Loop Settling on the Extracted Island", run S7.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14
     - A pfet_01v8 diode on VDD carrying 64 x IREF sits at a VSG of 0.59 to 0.83 V, so at tt 27 °C 0.72 V the DAC output keeps about 0.04 V and sinks about 21% low. The nfet_01v8 diode's VGS differs from DP's VREF, which puts the P feed 2.4 to 5.3% above the N feed at ss -20 °C 0.88 V.
     - critical
     - Each mirror reference has its drain held at VREF by a cascode or an amplifier on the common gate, and the DAC output keeps 0.15 V or more at 0.72 V.
     - op bench in ``signoff run``, ``dac_output_v`` and ``feed_imbalance_pct`` at the 27 points. The DAC output sits at VREF, 0.359 V or more at 0.72 V, and on the extracted island (run X2) the feeds agree within 0.24% at ss -20 °C 0.88 V, 0.01% at tt 27 °C 0.72 V and 0.05% at ff 110 °C 0.72 V. The DP feed on the schematic reads 3.2% above DN at ss -20 °C 0.88 V, where the schematic's P loop does not regulate.
   * - DR15
     - The drain pole scales with IREF over six decades, so a fixed compensation either settles too slowly at the top of ss 27 °C or keeps only about 9 degrees at tt -20 °C.
     - critical
     - gm and the zero resistor biased from copies of IREF, and 60 degrees a project row at all nine process and temperature points at the programmed IREF.
     - settle study, sections 5 and 7: with gm = g x 64 x IREF and R = r / (64 x IREF), forms a, b and c keep 60.5, 62.1 and 60.1 degrees or more at all 27 points and both loops at the programmed IREF. With the transistor-level amplifiers, whose gm and zero resistor are copies of IREF, the loop bench holds 60 degrees on both loops in ``signoff run`` (rows ``loop_margin_*``, on the schematic) at every point but ss -20 °C, where the P loop does not regulate on the schematic (pending). The loops study gives both loops at all 27 points: 24 of 27 keep 60 degrees on the schematic (run L1) and all 27 on the extracted island (run L2), sections 3 and 4.
   * - DR16
     - The device-voltage check as first planned fails a good design, because at ff 110 °C the N replicas see about 2.3 V from drain and gate to body.
     - major
     - Thin-device limits stated as the kit gives them: 1.95 V between any two of gate, drain and source, and VBS within the models' valid range.
     - device-voltage check tests ``voltage-ff110`` (the ff 110 °C low-end replica unit, VBULKN at -1.85 V, passes), ``voltage-thin-vds`` (1.951 V fails), the body just past each end of its range, and ``voltage-body-swapped-*``.
   * - DR17
     - The supply budget left out the DAC's dump current, which at code 1 caps IREF at ff 110 °C below the row's lower end.
     - major
     - The budget counts the dump, and the programming table keeps the code at 16 or more where the supply row binds.
     - table reader tests ``programming-code-hot`` (code 15 on a 110 °C line fails) and ``programming-table-project`` (every committed code is 16 or more). The op bench prints the VDD, VDDBB and VSSBB currents apart. At ff 110 °C 0.88 V, now programmed to 2.246 nA at code 23, the generator draws 3.735 uA on the extracted island, 0.80 uA of it from VDD ("Generator Operating Point", sections 3 and 5).
   * - DR18
     - The bulk reaches the replica drain through the bulk-to-drain capacitance with the opposite sign to gmb, so the transfer has a right-half-plane zero, and the tt and ss settle rows at -20 °C cannot be met while it stays.
     - critical
     - Bound stated in the plan, the cold tt and ss settle rows expected unmet, and the attempts named.
     - settle study, section 4: pole and zero of both loops at every row on the extracted island, with a comparison against the plan's schematic run. Sections 5, 7 and 8 give the three forms against them and record the first attempt at the cold and ss 27 °C settle rows.

5 Review of the Loops at Transistor Level
=========================================

The loops moved to form b of the settle study (a matched off array on each amplifier's reference input), with pseudo-resistors biased from IREF, a comparator-switched slew path and an enable, and without output clamps. That revision was reviewed in the same way by one independent review, which was given the requirements, the plan and a one-page description of the revision, and not the netlists. It ran its own ngspice decks on the kit models with behavioural amplifiers and did not run signoff. Its findings are listed below with what was done here, and the run of "Replica Loops at Transistor Level" (runs L1 and L2) or the pending row that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - DR19
     - Released from the hold at tt 27 °C 0.8 and 0.88 V, the slew path drives VBULKN to -2.49 V, past the body range, and an off thick PMOS on VBULKN then sees 5.8 V from gate to drain.
     - critical
     - Holds for the design as built. The release runs of L1 reach -2.50 V on VBULKN and 3.30 V on VBULKP at tt and ss 27 °C 0.8 V. The clamps to the body range are not built.
     - pending row ``portil:cell:bulk_clamp``; loops study, section 7.
   * - DR20
     - At the low end of the ss and tt 110 °C ranges (63 to 266 pA) the P reference array leaks more than its pseudo-resistor carries, so DPREF and DP go to VDD and the output error reaches +439 mV.
     - major
     - Does not touch the programmed 494 pA, where L1 and L2 meet the output row at ss and tt 110 °C, but it raises the usable lower end of those rows. The same mechanism makes the schematic's ss -20 °C row miss.
     - loops study, sections 3 and 4; pending rows ``abbg:spec:loops_*_ss_cold/schematic``.
   * - DR21
     - The P bulk overshoots to 2.2 V at ff -20 °C and ss 27 °C after release, DPREF is pushed to 0.9 V and recovers only at 1.6 x IREF, and the bulks stay outside 1% for about 1 ms.
     - major
     - Holds in kind: L1's release at ss 27 °C 0.8 V takes 4.5 ms for VBULKP and leaves VBULKN unsettled. The preset of each bulk and a short of DPREF and DNREF to VREF while slewing are candidates for the second attempt at these rows.
     - loops study, section 7; the startup bench with the IREF chain.
   * - DR22
     - A bias diode at 16 x IREF with its source at VREF has its gate at 0.62 to 1.04 V, which a pfet_01v8 copy on VDD cannot feed at 0.72 V.
     - major
     - Does not hold for the design as built: every bias diode is fed from a thick PMOS copy on VDDBB inside the amplifier, and the amplifiers take one 16 x IREF sink each.
     - ``designs/abbg/portil_ap.spice`` and ``portil_an.spice``; loops bench at all 27 points.
   * - DR23
     - At code 0, or with IIN absent and EN high, every amplifier bias is zero, so nothing sets either bulk.
     - major
     - Holds. The enable must fall whenever IREF is absent, which belongs to the start-up circuit.
     - The start-up circuit's enable falls whenever IREF is absent: its IREF detector reads code 0 and its IIN detector a missing IIN (section 8, DR48). Generator study, run C3: at code 0 and without IIN the enable is low at all 27 points on the schematic, with VBULKP within 4 mV of VDD and VBULKN within 24 mV of VSS (section 7); run R1: with IIN removed at 150 us the enable falls 2.1 us (ff 110 °C 0.88 V), 7.9 us (tt 110 °C 0.72 V) and 105 us (tt 27 °C 0.8 V) later, as the DAC reference's drain decays through the units.
   * - DR24
     - At the -20 °C rows the default abstol of 1 pA and the gmin of 1e-15 S (about 0.8 fA a P off unit) are near the reference pseudo-resistors' 1.6 and 3.2 x IREF, so the simulated DPREF and DNREF offsets carry a tolerance term.
     - major
     - Does not change a verdict. gmin stays at the plan's 1e-15 in every bench. At abstol 1e-16 the inv_1 output moved by at most 28 uV at the six cold points of run L3.
     - loops study, run L3, section 10.
   * - DR25
     - A cross-coupled level shifter with a 2/0.5 um thick nfet input cannot flip against a 0.42/4 um thick pfet at ss -20 °C 0.72 V.
     - minor
     - Holds for the sizes of run L3 (50/0.5 um inputs against 0.42/20 um loads), whose release at ss -20 °C 0.72 V did not show it: at that point HOLD stays at 2.55 V after EN rises (DR49, and a development deck that is not kept). The inputs are now 100/0.5 um and each load four 0.42/20 um devices in series.
     - generator study, hold run H1: at every point of the grid the hold keeps both bulks within 7 uV of their rails from power-up and releases 0.07 to 0.37 us after EN, the slowest at ss -20 °C 0.72 V.
   * - DR26
     - A lower plate node shared by both bulk capacitors would couple the slew of one bulk into the other.
     - minor
     - Does not hold: each loop has its own lower plate node and pseudo-resistor.
     - ``designs/abbg/portil_loop_p.spice`` and ``portil_loop_n.spice``.

6 Review of the Loops' Large-Signal Path
========================================

Released from the hold on the extracted island, the loops of section 5 rang and left the body range. The plan was revised for it (Portil Architecture, sections 4.1 to 4.6 and 7.2), and the revision was reviewed by one independent review, which was given the requirements, the plan and those measurements, ran its own ngspice decks at schematic level, extracted nothing and did not run signoff. Its findings are listed below with what was built here and the run of "Replica Loops at Transistor Level" (run L3, on the extracted island of this layout), of "Bulk Limits of the Error Amplifiers" (run B2) or the pending row that covers each. The same review answered DR24 with abstol 1e-16 at tt and ss -20 °C 0.8 V (0.4 and 1.0 uV on the inv_1 output), and run L3 repeated it at the six cold points of this revision (at most 28 uV). DR25 is answered by L3's release at ss -20 °C 0.72 V, where the hold let both bulks go.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - DR27
     - Released on the extracted island at tt 27 °C 0.8 V, the loops ring with a period of about 0.9 ms, because the comparator-switched slew current drives the bulk volts past its value before the drain swings back from the rail.
     - critical
     - Holds in part. The slew current is 512 x IREF from copies of the bias, switched by comparators at 8 to 1, and while either is tripped thin followers hold both drains within about UT asinh(imbalance / 8 x IREF) of VREF. In L3 no release rings for long, and the tt 27 °C 0.8 V release settles in 211 us (P) and 77 us (N), but 10 of 27 releases pass their final value more than once by over 1% of the travel.
     - loops study, run L3, sections 8 and 9; pending row ``portil:review:large_signal``.
   * - DR28
     - Every warm row leaves the body range on release: VBULKP falls to 0.29 to 0.52 V and rises to 3.3 V, VBULKN falls to -1.93 V and rises to +0.48 V.
     - critical
     - Fixed. Each amplifier stops its pull-up and pull-down, slew included, by series switches driven from ``portil_limit_p`` or ``portil_limit_n``. The four trips lie inside their bands at 26 of 27 points (B2), and every release of L3 keeps VBULKP between VDD - 0.055 V and 2.475 V and VBULKN between -1.392 and +0.006 V. The P limit cell draws 8.8 to 41% of AP's own current.
     - limits study, run B2; loops study, run L3, section 8; pending row ``portil:cell:bulk_clamp``.
   * - DR29
     - With a drain window of 50 mV and a slew threshold of 30 mV the reference drain's shift, Cbd x SR x Rref, holds the error at the threshold, and the bulk moves at 2.4 mV/us whatever the slew current.
     - critical
     - Holds in kind. The reference drain is held by the same window as the replica drain, so the slew threshold is reached at a set imbalance rather than a set shift. At tt 27 °C the release takes 133, 211 and 370 us (P) at 0.72, 0.8 and 0.88 V, because near the end the window holds the error near the threshold and the slew stops and starts.
     - loops study, run L3 at tt 27 °C and all three supplies (section 8).
   * - DR30
     - AP has about a ninth of form b's gm, so its 10% step at tt 27 °C takes 192 us on the extracted island.
     - critical
     - Fixed in part. The reference arrays sit in the island beside their replicas (drains within 0.01% on extracted capacitance), and the programming table sets each amplifier's bias ratio (AP 1 to 4 by row, AN 4). AP's tt 27 °C step now takes 117 to 136 us, against 192 us, and ratio 3 would leave 50 to 60 degrees.
     - programming table tests (``tests/programming.test``); loops study, runs R1 to R4 and L3 (sections 2 and 8); pending row ``portil:review:p_loop_speed``.
   * - DR31
     - The amplifiers' bias nodes charge from 16 x IREF and take 24 to 52 us to settle at tt 27 °C.
     - major
     - Fixed at the warm rows. While the hold is on, sixteen DAC units sink IIN from each bias diode, so the diode and every mirror of it carry 3.5 to 4.8 times their final current, and the enable waits for both diodes to carry twice theirs and a timer after the precharge ends.
     - startup bench in ``signoff run``, ``ibp_settle_us`` to ``an_g_settle_us``: each bias node settles before the bulks at the warm rows (run S5, "Generator Operating Point", section 8). At tt 27 °C the timer holds the enable until 122 to 132 us (DR46).
   * - DR32
     - A thin nfet_01v8 bias sink into a thick PMOS diode near 2.5 V sees more than 1.95 V and copies 31 to 46% high.
     - major
     - Fixed. Each bias sink is one N reference unit under an nfet_g5v0d10v5 cascode with its gate on VDD. The loop benches still feed IB from ideal sources.
     - op bench in ``signoff run``, ``sink_p_drain_v`` and ``sink_p_thin_drain_v`` (and the N pair): each sink's drain sits at 2.47 to 2.65 V and its thin copy's drain at 0.146 to 0.437 V, and the device-voltage check finds no thin device past 1.95 V.
   * - DR33
     - At 0.72 V the P loops settle only 33 to 49 mV above VDD - 0.1 V, so a forward limit with 45 mV of tolerance would hold VBULKP off its value.
     - major
     - Fixed without mismatch. The forward trip is VDD - (VDDBB - VDD) / 27 from a stack of equal diodes, and lies 86.0 to 94.1 mV below VDD at 26 of 27 points (1.0 mV to the band's edge at -20 °C 0.88 V). L3's P operating points at 0.72 V lie 37 to 67 mV below VDD, 24 to 57 mV above the trip.
     - limits study, run B2; loops study, run L3, section 3. The startup bench prints ``forward_margin_v`` from power-up: the forward limit's reference stack has not settled when the hold lets go at tt 27 °C, so VBULKP falls 0.25 V below VDD at 0.72 V for about 30 us (run S5, pending row ``portil:review:limit_power_up``).

7 Review of the IREF Chain
==========================

The IREF chain departs from the plan in two ways (Portil Architecture, sections 4.3 and 4.4). The P reference and its copies are pfet_01v8_lvt, because a pfet_01v8 at 64 x IREF needs its gate 0.1 to 0.23 V below VSS at ff 27 °C 0.72 V, which no servo on VDD and VSS gives. Every reference drain, the DAC's own reference included, is held at VREF by a servo on its common gate, because the DAC's reference units as a diode sat 0.1 to 0.2 V below the weights in VDS and read 3.5% (tt -20 °C) to 10% (ss -20 °C) high through DIBL. The revision was reviewed by one independent review, which was given the requirements, the plan and a description of the revision, built its own ngspice decks at schematic level and read none of the project's netlists. Its findings are DR34 to DR39. DR40 was found by the device-voltage check in run X1 of "Generator Operating Point".

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - DR34
     - The servos are slow at tt 27 °C. The P servo crosses at 4.3 kHz and the DAC and N servos at 8.2 to 8.8 kHz, so from power-up the feeds are within 1% only after 130 to 137 us at 0.72 V and 84 to 98 us at 0.88 V, against about 20 us for the chain.
     - critical
     - Holds. Raising each servo's gm over its compensation about five times is the review's fix; it changes the start-up and the settle budget, which belong to the start-up circuit and the startup bench, and was not made here.
     - pending row ``portil:review:chain_speed``.
   * - DR35
     - Every servo integrates onto a capacitive sense node, so at power-up the feeds overshoot to 1.23 to 1.39 times their final value on DN and 1.46 to 1.59 times on DP, which the plan forbids (section 4.6).
     - major
     - Holds. The start-up circuit must bring the reference up without the overshoot, for example by a ramp slower than the slowest servo.
     - pending row ``portil:review:feed_overshoot``.
   * - DR36
     - REF is the IIN pin, so the pin's capacitance loads the DAC servo. Its phase margin falls from 62 to 70 degrees with none to 43 to 47 degrees with 0.5 pF and 23 to 24 degrees with 2 pF.
     - major
     - Holds. The op bench drives IIN from an ideal source. A cascode between the pin and REF, or a stated limit on the pin's capacitance, comes with the start-up work, where the servo's transients are run.
     - pending row ``portil:review:iin_pin``.
   * - DR37
     - The 1% match of the feeds holds only without mismatch. Over 20 seeds at tt 27 °C 0.8 V the ratio of DP to DN has a sigma of 7.1%, in agreement with a hand calculation from the pfet_01v8_lvt's Avt.
     - major
     - Holds. The 40 fixed-seed samples of the op bench in signoff give a sigma of 7.05% for the same ratio (feed_imbalance_pct). More mirror area, or a device with a smaller Avt, comes with the layout of the copies. No binding row is measured under mismatch, and the stretch rows of the inv_1 current stay unmet for the kit cells' own spread (DR12).
     - signoff run, op bench samples; pending row ``portil:review:feed_mismatch``.
   * - DR38
     - At ff 110 °C 0.72 V the N servo's load and the N reference have 72 to 73 mV of VSD, the N servo's loop gain falls to 48 dB, and REF sits 12.5 mV below VREF.
     - minor
     - Holds and is accepted. In signoff the DAC reference sits 10.6 mV below VREF there and the two feeds agree within 0.07%.
     - op bench (``dac_reference_v``, ``feed_imbalance_pct``) in signoff run.
   * - DR39
     - The bias sinks' thin copies sit at a drain of 0.146 V at ff 27 °C 0.72 V, not at VREF, so each amplifier's bias is 4.5% low.
     - minor
     - Holds and is accepted for now. The amplifiers' gm and slew follow the bias by that amount. The loop bench takes ideal bias and was not run with the copies.
     - op bench (``sink_p_thin_drain_v``, ``sink_n_thin_drain_v``) in signoff run.
   * - DR40
     - With the DAC's servo biased from the P reference, at code 0 nothing sinks IOUT, the P servo turns the reference off, the DAC servo loses its tail and the IIN pin rises until the reference units see 4.9 to 7.5 V from drain to gate (run X1 at tt -20 °C and tt 27 °C).
     - critical
     - Fixed. The DAC servo's tail comes from four copies of the DAC unit through a pfet_01v8_lvt diode, so it holds at every code.
     - generator study, run X2 with codes 0, 16 and 31; device-voltage check.

8 Review of the Start-Up
========================

The start-up circuit (``portil_startup``, Portil Architecture, section 4.6) brings the IREF chain up from power-up, precharges the amplifiers' bias diodes while the hold is on, and drives the loops' enable. Followers from VDD charge the DAC and N reference gates while each reference's drain stands a threshold above its gate, and the P reference is held off until the DAC's gate rises. The enable is latched and falls whenever IREF is absent. The first version was reviewed by one independent review, which was given the requirements, the plan and a description of the circuit, built its own ngspice decks at schematic level and read none of the project's netlists. Its findings are DR46 to DR53. The circuit was then revised as the table says, and the revision was run here with the startup bench (``benches/startup.tcl``) in the generator study ("Generator Operating Point", runs S5, S6, S7, C3, R1 and X3) and the hold study (run H1). The revision itself was not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - DR46
     - At tt 27 °C the bias timer, 0.2 pF charged by one P reference unit at 16 x IREF (0.98 nA), runs 82 to 94 us, so the enable rises at 117 to 145 us and the bulks are held past 100 us.
     - critical
     - Holds. The timer scales as 1 / IREF, as the bias nodes it waits for do, and now starts only once the precharge has ended. At tt 27 °C the enable still rises at 122 to 132 us (run S5). The row is also out of reach for the loops' own release (DR41, DR45), and the amplifier revision for the typical row takes both up.
     - startup bench, ``enable_us`` at tt 27 °C; pending row ``abbg:spec:settle_tt_room/schematic``.
   * - DR47
     - The chain's start scales as 1 / IIN, because only IIN charges the DAC reference's drain before the followers conduct. At tt 27 °C 0.8 V the IREF detector rises at 47 to 50 us, against about 20 us that the plan allows for chain and bias.
     - critical
     - Holds. No injection from a source other than IIN was built, because the review's trial of one left the enable stuck high with IIN missing. IREF reaches 99% of its final value at 39 to 43 us at tt 27 °C (run S5).
     - startup bench, ``iref_99_us``; pending row ``portil:review:chain_speed``.
   * - DR48
     - With IIN removed while the generator runs, the enable never falls at ff 110 °C 0.88 V, tt 110 °C 0.72 V and tt 27 °C 0.8 V, because the IREF detector compares two currents that both come from the DAC's gate, and once the gate has fallen the off P unit's leakage wins over the keepers.
     - critical
     - Fixed. A second detector reads the DAC reference's drain, the IIN pin, which sits at VREF or above while IIN flows and falls to VSS through its junctions without it, through an inverter that trips far below VREF. The enable needs both detectors.
     - generator study, run R1 (IIN removed at 150 us); code runs without IIN at the 27 points (run C3).
   * - DR49
     - At ss -20 °C 0.72 V the hold's level shifter cannot release: its W 50 um thick inputs give 0.73 uA against 1.57 uA from the W 0.42 um L 20 um loads, so HOLD stays at 2.55 V and VBULKP stays tied to VDD. This contradicts DR25's answer.
     - critical
     - Fixed. The inputs are W 100 um and each load is four L 20 um devices in series. A development deck of the old sizes, which is not kept, confirmed the case.
     - hold study, run H1: the hold holds and releases at all 27 points.
   * - DR50
     - At code 0 with IIN present the precharge keeps the bias detectors low, so the timer is not cleared and charges up, and at the next code step the enable rises 0.1 us after the IREF detector, with IREF at 0.90 of its final value.
     - major
     - Fixed. The timer is cleared by the bias latch, which the IREF detectors reset.
     - code runs of run C3: EN low at code 0 at every point, as operating points; no transient through a code step was run, so the timer's clearing at the step is not shown by a run.
   * - DR51
     - At the warm rows the enable rises while IREF is 1.12 to 1.48 times its final value, because the timer is shorter than the servos' recovery from the followers' overshoot.
     - major
     - Holds in part. The precharge now ends when both bias diodes carry twice their current, and the timer runs after it. At the enable IREF is 0.96 to 1.25 times its final value at the warm rows, and it moves between 0.90 and 1.25 times it in the first microseconds after (run S5), while the five warm rows still settle within 100 us.
     - startup bench, IREF read on the P reference (run S5); pending row ``portil:review:feed_overshoot``.
   * - DR52
     - When the precharge is switched off, its 32 DAC units' drains fall to VSS and pull charge from the DAC's gate, so IREF dips to 0.87 to 0.89 of its final value just as the bulks start to move.
     - major
     - Holds in part. The switching now happens at the bias latch, before the timer, so that the chain recovers for the timer's length while the bulks are still held, but at ff 110 °C the timer is about 2 us and IREF is still off by up to 25% at the enable. The units still share the DAC's gate, and a buffered gate for them was not built.
     - startup bench, IREF after the enable (run S5); pending row ``portil:review:feed_overshoot``.
   * - DR53
     - In the settled state the start-up draws 220 nA at ff 110 °C 0.88 V (timer 37 nA, IREF detector 20 nA, bias detectors 41 nA each on VDD and 40 nA each on VDDBB), leaving 30 nA of the supply row for layout leakage.
     - major
     - Fixed. The timer draws nothing once charged, the bias detectors' pull-ups turn off with the bias latch, the IREF detector draws IIN / 16, and the logic is long-channel, whose leakage at ff 110 °C had been 110 nA. The bias detectors' thick copies stay on at 8 x IREF each, because a thick switch with VDD on its gate could not pass the precharge's current.
     - op bench, ``generator_current_ua`` at ff 110 °C 0.88 V: 3.787 uA with the start-up on the schematic (run S5), against 3.736 uA on the tree without it (development run of the same study, not kept).

9 Typical-Row Speed and Layout Plan
===================================

The loops of run L3 settled within 100 us at four warm rows but not at tt 27 °C, and the plan was revised for it and for the layout of the loops (Portil Architecture, sections 4.2, 4.7, 7.3 and 7.5). The revision was reviewed by one independent review, which was given the requirements and the plan, ran ideal loop models and short transistor decks at schematic level, read rule values from the Magic tech file, read none of the project's netlists and did not run signoff. Its findings are DR41 to DR45. The amplifiers were then revised at schematic level ("Replica Loops at Transistor Level", section 11) and run on the extracted island (run L4, section 12). The revision of the amplifiers was not reviewed again.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - DR41
     - A crossover near 13 kHz with both further poles above 23 kHz still leaves 31 degrees, and a clean 60-degree loop at 11 kHz takes 64.5 us, so something beyond two poles sets L3's 117 to 136 us step at tt 27 °C.
     - critical
     - The target is the measured 1% time of a 10% step. The slow part was the compensation zero at 6.0 kHz, half the crossover, and the amplifiers' own pole at D1 (22 kHz in AP), which cost 20 to 23 degrees against an ideal transconductor; the window takes no part in the step. D1 now carries half the gates, the zero resistor's bias follows the tail, and AP runs four tail units at tt 27 °C. Holds for the step and the margin: 44.5 to 48.4 us (P) and 29.1 to 54.9 us (N) with 65.0 degrees or more. The P release does not: 78.5 us at 0.72 V, but 91.6 us at 0.8 V and 144.6 us at 0.88 V against 80 us.
     - loops study, runs A2 to A4 (section 11) and L4 (section 12); pending rows ``portil:review:p_loop_speed`` and ``abbg:spec:settle_tt_room/schematic``.
   * - DR42
     - The drain pole counted only the 27.2 fF of wiring; the units add 36.9 fF, so the pole sits near 15 kHz.
     - major
     - Measured. DP carries 72.2 fF at tt 27 °C 0.8 V (units 35.9, wiring 27.2, window 5.1, rest of the amplifier 4.0) and 2.8 fF more with the chain's feed device, so its pole is 13.6 kHz (14.3 kHz with the feed). With an ideal transconductor the P loop would cross 1.4 times higher without the wiring and 2 times higher with half the units as well, but the amplifier bound first. No measure of this revision reduces the drain capacitance.
     - loops study, runs A1 and A2 (section 11).
   * - DR43
     - A follower clamp left on in the settled loop passes 3.7% of its edge current at VREF (8.1% at 110 °C), about half the feed at tt 27 °C.
     - major
     - Holds. The window's followers pass at most 0.12% of 64 x IREF at the operating point of the 27 points (N, ss -20 °C 0.88 V) and at most 0.0066% at the warm rows, against 0.3%.
     - loops study, run L4, window columns (section 12).
   * - DR44
     - The island row makes one drain strap cross its own reference array while the other crosses nothing, so a 1% bound on the drains' coupling fails on the first layout.
     - minor
     - Not taken up here: it comes with the layout of ``portil_loops``. Run A2 finds the -37.5 dB plateau of the P loop gain in the amplifier's own feed-through (-54 dB with an ideal transconductor), whose zero lies near 0.9 MHz at tt 27 °C.
     - layout of ``portil_loops`` (pending row ``portil:cell:amplifiers``); loops study, run A2.
   * - DR45
     - DPREF sits 13 mV below VREF during the hold, is left 10 to 11 mV above it from 80 to 150 us after the release and returns within 1 mV only near 250 us, and DP follows it.
     - major
     - Holds in part. The reference drains' conductance was raised toward the replica drains' (DPREF 4.13 against DP 6.16 nS at tt 27 °C 0.8 V, from 3.34), so the followers' remaining current lifts both more alike. It was not raised further, because at 2.7 x IREF / UT the schematic's inv_1 output at tt -20 °C 0.72 V left its 10 mV. The followers' gate KL still decays through its diode once the window is off, and at tt 27 °C DPREF lies up to 9.2 mV off VREF after the bulk settles and within 1 mV of its end value only 104 to 274 us after the release. A discharge of KL and KN through switches from an inverted enable was tried and made the loops' operating point fall to a false state.
     - loops study, runs A4 and L4, reference drain columns (sections 11 and 12); pending row ``portil:review:p_loop_speed``.
