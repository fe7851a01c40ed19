===================
ABBG Design Review
===================

1 Method
========

The plan of the generator was reviewed before any design work, against the requirements alone. The reviews worked concrete cases through it (headroom, range, stability and start-up at the worst corner) with hand calculations and short ngspice runs at schematic level, and reported only faults that they could show. The plan was then fixed without easing any requirement. A later round of cases and the runs made on them here are in section 3.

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
     - op bench printing I(DN) and I(DP) over k x IREF within 1 +/- 0.02 at tt, ss and ff. Comes with the loop design at schematic level.
   * - DR2
     - The extracted bulks hold only 0.06 pF (VBULKN) and 0.14 pF (VBULKP). An amplifier that can slew 100 nA crosses at 470 kHz with a negative phase margin.
     - critical
     - A bulk capacitor of a few pF to VSS on each bulk, amplifiers of a few nS with a separate slew path.
     - loop bench on the extracted top at tt 27 0.8 and ss 27 0.72, 60 degrees or more. Comes with the loop design and the top layout.
   * - DR3
     - The settling budget does not close. Chain start-up, slew and linear settling add to 132 us, and the replica gmb/gds spreads 7 times across the window.
     - critical
     - k = 64, a 70 us design target split into start-up, slew and five time constants, amplifier gm that tracks the replica.
     - startup bench at tt 27 0.8, tt 110 0.8 and ss 27 0.72, on the schematic with the loop design, then extracted with the top layout.
   * - DR4
     - The DAC reference node, charged by IIN alone through every unit gate, takes 37 to 270 us to settle. Until the sinks conduct, a biased amplifier drives its bulk toward the wrong rail.
     - critical
     - A start-up circuit that injects current until the mirrors conduct, amplifiers disabled and bulks held at zero bias until IREF flows, IIN stepped with the supplies.
     - startup bench printing the reference settle time beside bulk_settle_us. Comes with the loop design.
   * - DR5
     - Thin-oxide devices see more than 1.95 V: DAC switches under a 2.5 V node, MNR drains at 3.2 V when the feed cannot be sunk, bulks railed at code 0.
     - major
     - DAC and mirrors on VDD, DP and DN clamped, amplifier outputs clamped to the rated body range.
     - device-voltage check over the op and startup runs and the code sequence 0, 16, 31, 0, with its own tests. Comes with the top layout.
   * - DR6
     - The first body range lay outside the range where the models are valid, and the window counted on it (17 points for 100 pA instead of 11).
     - major
     - Body range held to VBS +0.3 to -1.95 V (nfet_01v8) and -0.1 to +1.95 V (pfet_01v8_hvt) by clamps, window restated.
     - window study on the extracted island. Comes with the island.
   * - DR7
     - At 0.35 V of PMOS forward bias (ss 27 °C 0.72 V) the source junction passes 40 pA beside 100 pA of channel current, which the loop does not see.
     - major
     - Forward bias limited to 0.1 V by the valid range, window computed from drain current.
     - op bench at ss 27 0.72 printing I(VPWR1) and the source-junction share. Comes with the island and the loop design.
   * - DR8
     - The P feed passes one more mirror than the N feed and is 3.4% high at ss 110 °C 0.88 V, which alone moves the inv_1 output by 11.6 mV.
     - major
     - Feeds matched within 1% with equal drain voltages, output budget restated at 2.9%.
     - op bench at ss 110 0.88, ss 110 0.8 and tt 110 0.8. Comes with the loop design.
   * - DR9
     - At 110 °C the PMOS source junction carries 9 to 11% of the channel current, so the inv_1 supply current reads low against the drain current the loop regulates.
     - major
     - Servo the current that the row measures, or budget the term with a number.
     - op bench at tt 110 and ss 110 printing replica and inv_1 drain and source currents. Comes with the island and the loop design.
   * - DR10
     - VBULKN can end near 0 V, where a band of 1% of its final value vanishes and no response settles.
     - major
     - The settle band is 1% of each bulk's largest distance from its final value after t = 0.
     - a test of the settle measurement with a bulk that ends at 0 V and one that overshoots. Comes with the startup bench in the loop design.
   * - DR11
     - The study's cold lower window edge was ngspice's default gmin of 1 pS across 2.8 V, not device leakage.
     - minor
     - gmin of 1e-15 in the study and in every bench.
     - ``signoff/abbg.toml`` sets ``gmin=1e-15`` in its spice options, so every signoff simulation uses it. The window study rerun comes with the island.
   * - DR12
     - The kit cells' own mismatch spreads the inv_1 current by 0.50 of its mean, against 0.033 in the stretch row. A DAC unit large enough for DNL slows the reference start-up to 187 to 269 us.
     - minor
     - The inv_1 mismatch rows are stated as expected unmet, and the DAC unit is sized against start-up first.
     - signoff runs with samples on the op and dac benches at tt. Comes with the top layout and the DAC.
   * - DR13
     - At power-up the extracted coupling between the bulks lifts VBULKN to +0.25 V within 0.3 us and forward-biases the isolated p-well.
     - minor
     - Bulk capacitors to VSS dominate the coupling, and the bulks are held at zero bias until IREF flows.
     - startup bench printing the largest VBULKN and the smallest VBULKP minus VBULKN. Comes with the loop design.
