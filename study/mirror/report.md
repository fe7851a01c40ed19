# Reference Node of the DAC Mirror Array

## 1 Design

The DAC's mirror array (`portil_dac_mirror`) holds 47 units of `portil_dacunit`, an nfet_01v8 of W 0.5 um by L 2 um: 16 reference units and the weights 1 to 16. IIN enters the reference drain, which is tied to the common gate, so IIN alone charges the gates of every unit. The node's time constant is its capacitance over the reference's transconductance, C n UT / IIN in weak inversion, and it bounds how fast the DAC's output follows IIN once a start-up circuit has brought the node near its value. The unit area of 1 um² was chosen to keep that time short.

## 2 Run

Run M1 was `tclsh study/mirror/run.tcl build/mirror/m1 build/extracted/portil_dac_mirror.spice`, on 2026-12-22, after `signoff extract signoff/abbg.toml portil_dac_mirror` had extracted the array built from this commit. The deck (`reference.sp`) ties REF to G, holds every weight's drain at 0.4 V, feeds IIN from the programming table's line for each process and temperature, and reads the small-signal impedance of the gate node from 0.01 Hz to 100 MHz. The time constant is 1/(2 pi f) at the frequency where the impedance has fallen by 3 dB. ngspice 45 ran the combined SKY130A models with `gmin=1e-15`, one thread a run, two runs at a time.

## 3 Figures

The operating point and the time constant at each point are listed below.

| Process | °C | IIN | Gate (V) | Impedance (MOhm) | Time constant (us) |
|---------|----|-----|----------|------------------|--------------------|
| tt | -20 | 33 pA | 0.2440 | 986.9 | 218.8 |
| tt | 27 | 3.3 nA | 0.3246 | 12.02 | 3.007 |
| tt | 110 | 22 nA | 0.2961 | 2.380 | 0.635 |
| ss | -20 | 3.3 pA | 0.1917 | 9799 | 2149 |
| ss | 27 | 470 pA | 0.2715 | 82.56 | 19.48 |
| ss | 110 | 22 nA | 0.3214 | 2.377 | 0.640 |
| ff | -20 | 470 pA | 0.3082 | 70.17 | 16.41 |
| ff | 27 | 22 nA | 0.3774 | 1.871 | 0.504 |
| ff | 110 | 100 nA | 0.3516 | 0.544 | 0.154 |

At tt 27 °C the node settles to 1% in about 4.6 time constants, 14 us, inside the 20 us that Portil Architecture section 4.6 gives the whole chain at the warm rows. At ss 27 °C (90 us) and at every -20 °C row it does not, and those rows are the ones that section 7.2 already expects to miss 100 us. A unit of twice the area would double every time constant.

## 4 Check

The time constant was read a second way, in the time domain. `study/mirror/step.sp` (run from its folder with `ngspice -b step.sp`) steps IIN by 1% at tt 27 °C on the same netlist and times the gate to 63.2% of its swing: 2.980 us, against 3.007 us from the AC reading, 0.9% apart.

By hand, the impedance of 12.02 MOhm at tt 27 °C is 1/gm of the reference, so n UT = IIN x 12.02 MOhm = 39.7 mV, a slope factor of 1.54 at UT = 25.7 mV. The capacitance is then 3.007 us / 12.02 MOhm = 0.250 pF. The 47 gates of 1 um² at a Cox of 8.4 fF/um² (an oxide of 4.1 nm) hold 0.39 pF in strong inversion, of which the gate sees (n - 1)/n, 0.14 pF, in weak inversion. With the 0.024 pF of extracted wiring from G to the substrate that is 0.16 pF, 36% under the simulated figure. The estimate leaves out the gate overlap and fringe capacitance, which was not worked out here.

## 5 Not Covered

The switches, the DAC's output node and its start-up were not simulated, and the units' mismatch, which sets the DAC's DNL, was not run. Both come with the DAC bench.
