# Portil

Portil is a Tcl library for Magic 8.3 that tiles hand-drawn SKY130A leaf cells into matched analog structures: rows of unit devices with end dummies, guard rings, a deep n-well island for a p-well that the circuit biases and, in later releases, ABBA pairs and mirror arrays. Its first release proves the library on an analog body-bias generator (ABBG) after "A Biasing Approach to Design Ultra-Low-Power Standard-Cell-Based Analog Building Blocks for Nanometer SoCs" (Sections II and IV), with a 5-bit IREF DAC beside it.

The cells that pass drc, lvs and pex in `signoff` so far are the two replica arrays of the generator, `portil_nrep` and `portil_prep`, and the deep n-well island `portil_island` that holds them with one `sky130_fd_sc_hd__inv_1` and one `inv_4` from the kit. None is signed off, because the specification's rows are still open. Everything else in the specification stands in `signoff/pending`.

## 1 Commands

Two commands set everything up on a fresh machine, from the project's root:

| Command     | Result |
|-------------|--------|
| `make`      | builds every layout (Magic, into `build/mag`) and extracts every netlist and GDS from it (`build/extracted`) |
| `make test` | builds, runs the project's own tests (ending in the line `N passed, N failed`), runs `signoff run signoff/abbg.toml` whole, and prints `signoff/pending` |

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
| `designs/abbg/` | build scripts and schematics of the generator's cells, and the IREF programming table |
| `signoff/`      | `abbg.toml`, the locked limits and the pending list |
| `tests/`        | tcltest suite and `misses`, the list of failing cases kept in it |
| `study/`        | studies with their decks and short reports |
| `doc/`          | library description and the design review table |

## 4 Use

The package loads inside Magic with the sky130A technology:

```tcl
lappend auto_path /path/to/portil/portil
package require portil
set row  [portil::row portil_nunit 16]
set ring [portil::guard_ring {-0.3 -0.3 21.9 9.1} ptap]
set well [portil::dnw_island {0 0 52.5 21}]
```

Each procedure creates a new cell and returns its name. `doc/library.rst` describes the procedures and the leaf cells.

## 5 IREF Programming

IREF is programmed for each process corner and temperature of the specification, in `designs/abbg/programming.tsv`. Each line gives IIN, the DAC code, the IREF they give (code x IIN / 1024, for 64 replica units and 16 reference units) and the range of IREF that holds at all three supplies on the extracted island. Benches read the line of their corner's process and temperature. The table is checked against the specification's corners with:

```sh
tclsh designs/abbg/programming.tcl designs/abbg/programming.tsv signoff/abbg.limits.toml
```

It fails on a missing or second line, a garbled field, a code outside 1 to 31, a code below 16 at 110 °C and an IREF outside its range. The choice of each line is given in "Loop Settling on the Extracted Island", section 2.
