# Portil

Portil is a Tcl library for Magic 8.3 that tiles hand-drawn SKY130A leaf cells into matched analog structures: rows of unit devices with end dummies, ABBA common-centroid pairs, two-dimensional mirror arrays, guard rings and a deep n-well island for a p-well that the circuit biases. Its first release proves the library on an analog body-bias generator (ABBG) after "A Biasing Approach to Design Ultra-Low-Power Standard-Cell-Based Analog Building Blocks for Nanometer SoCs" (Sections II and IV), with a 5-bit IREF DAC beside it.

The cells that pass drc, lvs and pex in `signoff` so far are the two replica arrays of the generator, `portil_nrep` and `portil_prep`, the deep n-well island `portil_island` that holds them with one `sky130_fd_sc_hd__inv_1` and one `inv_4` from the kit, the DAC's mirror array `portil_dac_mirror` and the amplifiers' thick-oxide input pair `portil_input_pair`. None is signed off, because the specification's rows are still open. Everything else in the specification stands in `signoff/pending`.

## 1 Commands

Two commands set everything up on a fresh machine, from the project's root:

| Command     | Result |
|-------------|--------|
| `make`      | builds every layout (Magic, into `build/mag`) and extracts every netlist and GDS from it (`build/extracted`) |
| `make test` | builds, runs the project's own tests (ending in the line `N passed, N failed`), runs the centroid check on the built arrays, runs `signoff run signoff/abbg.toml` whole, checks the device voltages of its op runs, and prints `signoff/pending` |

CI runs `.ci/run`, which installs the Debian packages it uses, checks the other tools and calls `make test`.

## 2 Tools

The project needs these tools on PATH, with the SKY130A PDK under `PDK_ROOT` (default `/opt/pdk`):

| Tool      | Used for |
|-----------|----------|
| Magic 8.3 | the library, layout builds and the tests |
| Netgen    | LVS, run by signoff |
| ngspice   | benches, run by signoff and the studies |
| KLayout   | the kit's DRC deck, run by signoff |
| tclsh     | Tcl 8.6 with tcltest |
| signoff   | the project's sign-off command |

`signoff` is the sign-off of this project. It runs the kit's DRC and LVS, extracts parasitics, simulates the benches on the extracted netlists at the corners of the specification and holds each figure against the locked table in `signoff/abbg.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`, so it is not signed off either.

## 3 Tree

The repository is laid out as follows.

| Path            | Contents |
|-----------------|----------|
| `portil/`       | the Tcl package, with `leaf/` for the hand-drawn cells |
| `checks/`       | the project's own layout and device-voltage checks (`centroid.tcl`, `voltage.tcl`) |
| `designs/abbg/` | build scripts and schematics of the generator's cells, and the IREF programming table |
| `benches/`      | the benches that signoff runs (op, startup, loops, loop), the code they run (ngspice decks and tables, settle and loop-gain figures) |
| `signoff/`      | `abbg.toml`, the locked limits and the pending list |
| `tests/`        | tcltest suite and `misses`, the list of failing cases kept in it |
| `study/`        | studies with their decks and short reports; they call the benches' code, never the reverse |
| `doc/`          | library description and the design review table |

## 4 Use

The package loads inside Magic with the sky130A technology:

```tcl
lappend auto_path /path/to/portil/portil
package require portil
set row    [portil::row portil_nunit 16]
set ring   [portil::guard_ring {-0.3 -0.3 21.9 9.1} ptap]
set well   [portil::dnw_island {0 0 52.5 21}]
set pair   [portil::abba portil_thickpunit portil_thickpunit 2]
set mirror [portil::mirror portil_dacunit {16 1 2 4 8 16}]
```

Each procedure creates a new cell and returns its name. `doc/library.rst` describes the procedures and the leaf cells, and what a structure needs around it (a guard ring or taps, without which the kit's latch-up rules fail). The centroid check reads a saved array and prints each group's offset from the array's centre:

```sh
tclsh checks/centroid.tcl build/mag/portil_dacunit_mirror_16_1_2_4_8_16.mag
```

## 5 IREF Programming

IREF is programmed for each process corner and temperature of the specification, in `designs/abbg/programming.tsv`. Each line gives IIN, the DAC code, the IREF they give (code x IIN / 1024, for 64 replica units and 16 reference units) and the range of IREF that holds at all three supplies on the extracted island. It also sets the bias ratio of each error amplifier (ratio_p for AP, ratio_n for AN), which is the number of tail units of 16 x IREF switched on, from 1 to 4. The ratio is selected by two bits driven like D[4:0], as 1 + S0 + 2 x S1, and `programming::bits` returns {S1 S0} for a ratio. Benches read the line of their corner's process and temperature. The table is checked against the specification's corners with:

```sh
tclsh designs/abbg/programming.tcl designs/abbg/programming.tsv signoff/abbg.limits.toml
```

It fails on a missing or second line, a garbled or empty field, a code outside 1 to 31, a code below 16 at 110 °C, an IREF outside its range and a bias ratio that is not a whole number in its range. Fields are separated by tabs. The choice of each line is given in "Loop Settling on the Extracted Island", section 2.

## 6 Replica Loops

The two replica loops exist at schematic level in `designs/abbg`: `portil_loops` holds the island with its two off reference arrays, one `portil_loop_p` and one `portil_loop_n` (each an amplifier and the bulk capacitor) and `portil_hold`. The amplifiers `portil_ap` and `portil_an` are written by `designs/abbg/amplifier.sh`, and each holds its bulk limits, `portil_limit_p` or `portil_limit_n`. None of these cells is laid out yet, so signoff holds their rows on the schematic.

The pins of `portil_loops` are listed below.

| Pin    | Direction | Use |
|--------|-----------|-----|
| VBULKP, VBULKN | output | island n-well and isolated p-well |
| VDD, VSS, VDDBB, VSSBB | supply | 0.8 V, 0 V, 3.3 V, -2.5 V |
| VREF   | input  | VDD/2 |
| DP     | input  | P replica drain, sinks 64 x IREF |
| DN     | input  | N replica drain, takes 64 x IREF |
| IBP, IBN | input | amplifier bias, each sinks 16 x IREF at about VDDBB - 1 V |
| SP0, SP1, SN0, SN1 | input | VDD logic; bias ratio of AP and AN, 1 + S0 + 2 x S1 tail units |
| EN     | input  | VDD logic; low holds VBULKP at VDD, VBULKN at VSS and the reference arrays' drains at VREF |
| A1, Y1, VPWR1, A4, Y4, VPWR4 | load cells | inv_1 and inv_4 inputs, outputs and supplies |

Two command benches run them in `signoff run`: `loops` (`benches/loops.tcl`, the operating point with ideal feeds and bias from the programming table) and `loop` (`benches/loop.tcl`, the loop gain of each loop broken at its bulk). Their figures and the study that covers all 27 points are in "Replica Loops at Transistor Level" (`study/loops/report.md`). The bulk limits' trip points at the 27 points are in "Bulk Limits of the Error Amplifiers" (`study/limits/report.md`).

## 7 IREF Chain and Top Schematic

`portil_abbg` is the generator's top schematic. It holds the DAC (`portil_dac`), the IREF copies (`portil_iref`) and `portil_loops`. The DAC's 16 reference units take IIN, and each of its five weights is steered to IOUT or to VDD, so IOUT sinks code x IIN / 16, which is 64 x IREF. IOUT is the drain of the P reference, four pfet_01v8_lvt units on VDD. Copies of it feed DN and the N reference, whose copies sink DP and the two amplifier bias currents. Each bias sink has a thick cascode with its gate on VDD. Every reference drain is held at VREF by a servo on its common gate (`portil_servo_n` for the P reference, `portil_servo_p` for the DAC and the N reference), so each copy sees the drain voltage of DP and DN in the settled loops. The start-up circuit `portil_startup` brings the chain up from power-up and drives the loops' enable (section 8).

The pins of `portil_abbg` are listed below.

| Pin    | Direction | Use |
|--------|-----------|-----|
| VBULKP, VBULKN | output | island n-well and isolated p-well; the figures hold with nothing on these pins beyond the island |
| VDD, VSS, VDDBB, VSSBB | supply | 0.8 V, 0 V, 3.3 V, -2.5 V |
| VREF   | input  | VDD/2 from a buffer, which sinks the current that the generator returns into the pin |
| IIN    | input  | DAC reference current, into the pin, which sits at VREF, from a current source with no capacitance on the pin beyond the DAC's own, as in every figure of this project; capacitance on the pin lowers the DAC servo's phase margin (ABBG Design Review, DR36) and delays the start-up |
| D0 to D4 | input | VDD logic; DAC code |
| SP0, SP1, SN0, SN1 | input | VDD logic; bias ratio of AP and AN, 1 + S0 + 2 x S1 tail units |
| A1, Y1, VPWR1, A4, Y4, VPWR4 | load cells | inv_1 and inv_4 inputs, outputs and supplies |

The op bench (`benches/op.tcl`) runs `portil_abbg` in `signoff run` with IIN, the code and the bias ratios from the programming table, and prints the specification's figures with the supply currents apart, the feeds over 64 x IREF, the DAC output and reference voltages and each bias sink's drain voltages. After signoff, `make voltage` checks every op run's device voltages with `checks/voltage.tcl` against the kit's limits: 1.95 V between any two of gate, drain and source of a thin device, its body within the range of Portil Architecture, section 3, and the thick devices' gate and drain ratings. With `--margins` the check also prints, for each device kind (thin terminal, thin body, thick gate, thick drain), the least margin to its limit over every device and point of the raw files given, with the raw file and the instant, which is the time of a transient's point or `op` for an operating point. A margin is the limit less the value, negative when over. The check reads transient waveforms as well as operating points. A raw file that is missing, cut short or holds a value that is no number fails with an error, and so does a transient without a time vector or with its time running back. The figures at the 27 points on the schematic and on the extracted island are in "Generator Operating Point" (`study/generator/report.md`).

## 8 Start-Up

`portil_startup` starts the IREF chain at power-up, precharges the amplifiers' bias and releases the loops' hold once IREF flows. Followers from VDD charge the DAC reference gate and the N reference gate while each reference's drain stands a threshold above its gate, and the P reference is held off until the DAC reference gate rises. While the hold is on, sixteen DAC units sink IIN from each amplifier's bias diode, so that every bias node charges at several times its final current. The enable rises once the P reference carries more than 12 / code of its programmed current, both bias diodes carry more than twice theirs, and a timer of 0.2 pF charged by one P reference unit has run (about 10 us at 16 x IREF of 8 nA). It is latched, so the end of the precharge does not drop it, and it falls whenever IREF is absent, at code 0 or with IIN missing. While it is low, `portil_hold` ties VBULKP to VDD, VBULKN to VSS and the reference arrays' drains DPREF and DNREF to VREF. While the enable is low the generator draws more than the 4 uA of the supply row.

The startup bench (`benches/startup.tcl`) runs `portil_abbg` in `signoff run` from every node at 0 V, with the supplies, VREF, the code and IIN ramped together over 1 us, for 200 us at every row. Each bulk's final value comes from the closed-loop operating point of the op bench at the same corner and supply. It prints `bulk_settle_us`, the later of the two bulks' times after which each stays within 1% of its largest distance from its final value, and a bulk that ends the run outside that band is reported as not settled, with the run's length as its figure. It also prints the time at which IREF reaches 99% of its final value, the enable time, each amplifier bias node's settle time, the bulks' extremes, their least difference and their margins to the body range, and the device-voltage check of every point of the transient (`device_voltage_violations`, held to 0 by the project's rows `startup_voltage_*`). The figures at the 27 points are in "Generator Operating Point", section 6.
