==============
Portil Library
==============

1 Design
========

Portil builds matched structures in Magic 8.3 by placing hand-drawn leaf cells on a fixed pitch. The leaf cells hold every device layer. The procedures only place cells, and draw taps, contacts and metal for rings and straps, so a structure is exactly as good as its leaves. Every procedure creates a new cell and returns its name, and the caller places it with ``portil::place CELL X Y`` (origin at X Y, in um).

2 Leaf Cells
============

Two families of leaf cells exist. The replica leaves are the devices of the kit's ``sky130_fd_sc_hd__inv_1``, each drawn alone in its own diffusion with two or three contacts on each side, as in that cell. Their source, drain and gate are rails, so units in a row are joined by abutment. The paired leaves are for structures whose units belong to different devices: only the source is a rail, and the drain and gate are metal 1 pads that stop 70 nm inside the tile, so each unit is strapped on its own. The leaf cells are listed below.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Device
     - W x L (um)
     - Tile (um)
     - Rail and pad centres (um from the origin)
   * - ``portil_nunit``
     - ``sky130_fd_pr__nfet_01v8``
     - 0.65 x 0.15
     - 1.20 x 2.20
     - S 0.22, D 1.39, G 1.83
   * - ``portil_ndummy``
     - ``sky130_fd_pr__nfet_01v8``
     - 0.65 x 0.15
     - 1.20 x 2.20
     - B 1.83
   * - ``portil_punit``
     - ``sky130_fd_pr__pfet_01v8_hvt``
     - 1.00 x 0.15
     - 1.20 x 2.55
     - S 0.22, D 1.74, G 2.18
   * - ``portil_pdummy``
     - ``sky130_fd_pr__pfet_01v8_hvt``
     - 1.00 x 0.15
     - 1.20 x 2.55
     - B 2.18
   * - ``portil_dacunit``
     - ``sky130_fd_pr__nfet_01v8``
     - 0.50 x 2.00
     - 3.20 x 2.30
     - S 0.22, pads D 1.45 and G 2.05
   * - ``portil_dacdummy``
     - ``sky130_fd_pr__nfet_01v8``
     - 0.50 x 2.00
     - 3.20 x 2.30
     - S 0.22
   * - ``portil_thicknunit``
     - ``sky130_fd_pr__nfet_g5v0d10v5``
     - 1.00 x 2.00
     - 3.20 x 2.80
     - S 0.22, pads D 1.95 and G 2.55
   * - ``portil_thickndummy``
     - ``sky130_fd_pr__nfet_g5v0d10v5``
     - 1.00 x 2.00
     - 3.20 x 2.80
     - S 0.22
   * - ``portil_thickpunit``
     - ``sky130_fd_pr__pfet_g5v0d10v5``
     - 2.00 x 1.00
     - 2.40 x 3.80
     - S 0.22, pads D 2.95 and G 3.55
   * - ``portil_thickpdummy``
     - ``sky130_fd_pr__pfet_g5v0d10v5``
     - 2.00 x 1.00
     - 2.40 x 3.80
     - S 0.22

The rails are horizontal metal 1, 0.30 um wide, and run the full width of a unit tile. The pads are 0.30 um high and 0.14 um apart across a tile edge. The P tiles are covered by n-well to their edges, so their wells merge. A replica dummy has the unit's diffusion, poly and contacts, with its drain, gate and source tied together in local interconnect. It therefore carries no channel current whatever its body does. Its rail B is a metal 1 pad held 0.14 um inside the tile, clear of the neighbouring unit's rails, and the caller straps it to the body ring. A paired dummy ties its drain, gate and source to its own source rail instead and keeps the unit's pads, unconnected, so it can fill a slot inside an array and the straps over it see the same metal as over a unit. The rail and pad positions are held in ``portil::track`` and the tile size in ``portil::leaf_size``.

The paired leaves are sized for the generator. ``portil_thickpunit`` is half of the amplifiers' input device (W 4 um by L 1 um), and ``portil_thicknunit`` is their mirror unit (W 1 um by L 2 um). ``portil_dacunit`` is the DAC's mirror unit. Its gate area of 1 um\ :sup:`2` keeps the reference node of the DAC array fast, because IIN alone charges the gates of all 47 units: on the extracted array with 16 reference units, the node's time constant is 3.0 us at tt 27 °C (IIN 3.3 nA), 19.5 us at ss 27 °C, 219 us at tt -20 °C and 0.15 us at ff 110 °C (run M1 of ``study/mirror``). A unit of twice the area would double each figure. The unit's mismatch, and with it the DAC's DNL, is measured with the DAC bench, which is not built yet.

3 Procedures
============

The public procedures are listed below. Boxes are ``{x0 y0 x1 y1}`` in um on the 5 nm manufacturing grid.

.. list-table::
   :header-rows: 1

   * - Procedure
     - Result
   * - ``portil::row CELL COUNT``
     - cell ``CELL_rowCOUNT``: COUNT units at the tile pitch in one orientation, with the unit's dummy at each end
   * - ``portil::abba CELLA CELLB COUNT``
     - cell ``CELLA_abbaCOUNT`` (``CELLA_CELLB_abbaCOUNT`` for two leaves): COUNT units of each of two paired leaves in the order A B B A, repeated, with the dummy at each end, A's and B's drains and gates strapped to the buses DA, GA, DB and GB and the source rail to bus S (section 7)
   * - ``portil::mirror CELL RATIOS``
     - cell ``CELL_mirror_R1_R2_...``: the units of each integer ratio in a two-dimensional common-centroid grid inside a border of dummies, each group's drains strapped to bus D1, D2 and so on in the order of RATIOS, every gate to bus G and the sources to bus S (section 7)
   * - ``portil::pins CELL``
     - the pins of a structure that ``abba`` or ``mirror`` built in this session, as a dict of NAME to ``{LAYER X0 Y0 X1 Y1}`` in um
   * - ``portil::tiles CELL``
     - the box of that structure's tiles, without its buses, in um
   * - ``portil::guard_ring BOX TYPE``
     - cell ``portil_ring_TYPE_WxH``: a closed ring 0.41 um wide, whose inner edge lies on BOX, of p+ tap (``ptap``), of n+ tap in n-well (``ntap``) or of their thick-oxide forms (``mvptap``, ``mvntap``), contacted by licon and mcon on every side and covered by metal 1; the cell's origin is BOX's lower-left corner
   * - ``portil::dnw_island BOX``
     - cell ``portil_dnw_WxH``: deep n-well over BOX, an n-well ring from 0.5 um outside BOX to 1.3 um inside it with a contacted n+ ring, and inside the ring's hole an isolated p-well with a contacted p+ ring whose inner edge lies 1.98 um inside BOX; the cell's origin is BOX's lower-left corner
   * - ``portil::island_inside BOX``
     - the part of the island over BOX that lies inside its p+ ring, in the island cell's um
   * - ``portil::via X Y``
     - a metal 1 to metal 2 via 0.26 um square centred on X Y (nm) in the edit cell
   * - ``portil::pin NAME LAYER X0 Y0 X1 Y1 INDEX``
     - a patch of LAYER (nm) in the edit cell, labelled as port NAME with number INDEX
   * - ``portil::place CELL X Y``
     - an instance of CELL with its origin at X Y in the edit cell
   * - ``portil::track CELL NET``
     - the centre of rail NET of a leaf, in um
   * - ``portil::leaf_size CELL``
     - pitch and height of a leaf tile, in um

The n-well of an ``ntap`` ring covers the ring and everything inside it, and reaches 0.18 um past the ring (0.33 um for ``mvntap``). A ring around thick-oxide devices must be of a thick-oxide type, because the kit allows no thin diffusion in a high-voltage n-well (diff/tap.21). The contact rows of the left and right sides stop 0.2 um short of the top and bottom rows, so the cuts at a corner keep their spacing. This sets the smallest box to 0.35 um on each side, which still leaves one contact on every side.

The deep n-well island keeps the n-well 0.1 um beyond the 0.4 um that it must reach past the deep n-well, and its hole 0.27 um beyond the 1.03 um that it must stay inside. The p+ ring sits 0.27 um clear of the hole's edge. The isolated p-well is the unpainted well plane over the deep n-well, which Magic extracts as the node of the p+ ring, so nothing inside needs a p-well layer. Any n-well drawn inside the hole joins the deep n-well, and so the n-well ring, as one node. The smallest BOX is 4.31 um on each side, set by the two rings and the 0.35 um interior of a guard ring, which is above the 3.0 um that the deep n-well needs.

4 Errors
========

A bad argument stops the procedure with a Tcl error that names the argument, before any cell is created. The cases are listed below.

.. list-table::
   :header-rows: 1

   * - Argument
     - Refused when
   * - CELL
     - it names no unit leaf (for ``abba`` and ``mirror``, no paired leaf), or the unit's or the dummy's file cannot be read from ``portil::leaf_dir``
   * - CELLA, CELLB
     - as CELL, or CELLB's tile differs from CELLA's
   * - COUNT
     - it is not an integer of 1 or more (for ``abba``, not an even integer of 2 or more)
   * - RATIOS
     - it is not a list, it is empty, an element is not an integer of 1 or more, or it has more groups than the tile holds straps beside the gate's (six for ``portil_dacunit``, four for ``portil_thickpunit``)
   * - BOX
     - it is not four numbers, a corner is off the 5 nm grid, it is empty or inverted, or a side is under 0.35 um
   * - TYPE
     - it is not ``ptap``, ``ntap``, ``mvptap`` or ``mvntap``
   * - BOX of ``dnw_island``
     - as for a guard ring, or a side is under 4.31 um

5 Replica Arrays
================

The two replica arrays of the generator are built by ``designs/abbg/replicas.tcl``. Each holds four rows of 16 units with a dummy at each end, 72 devices in all, inside a body ring 0.3 um clear of the rows. The pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Connection
   * - D
     - metal 2, above the ring
     - vertical strap with a via to the D rail of every row
   * - G
     - metal 2, above the ring
     - vertical strap with a via to the G rail of every row
   * - S
     - metal 2, below the ring
     - vertical strap with a via to the S rail of every row
   * - B
     - metal 1, left side of the ring
     - the ring, which is the body tap, and the two dummy columns strapped to it in metal 2

The N array sits in a p+ ring (``portil_nrep``), which a deep n-well island can reuse as the tap of its isolated p-well. The P array sits in an n-well inside an n+ ring (``portil_prep``). The figures below are from ``signoff run signoff/abbg.toml`` run on 2026-12-22 (report ``build/signoff/abbg/report.json``), where both cells passed drc, lvs and pex.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um\ :sup:`2`)
     - Wiring capacitance (fF)
   * - ``portil_nrep``
     - 265.74
     - 46.71
   * - ``portil_prep``
     - 299.73
     - 89.31

6 Deep N-Well Island
====================

The cell ``portil_island``, built by ``designs/abbg/island.tcl``, holds the loads that the generator biases. A deep n-well island of 101.35 by 21.0 um carries four arrays in one row at the same height: the N reference, the N replica, the P replica and the P reference. Each reference array is a second instance of its replica's cell with gate and source tied off (VSS for N, VDD for P), so that the loops compare each replica drain with a drain of the same devices, bulk and wiring. A reference and its replica have drain, gate and bulk straps of the same length, width and layer to the top edge. Below the N replica the island holds a row of the kit cells ``sky130_fd_sc_hd__tap_1``, ``inv_1``, ``tap_1``, ``tap_1``, ``inv_4`` and ``tap_1``, placed by reference. The rails of the row are cut between the two inverters, so each inverter has a supply of its own. Every body tap of the row is strapped in metal 1, the n+ taps to the P array's ring and the p+ taps to the island's p+ ring, and each inverter abuts a tap cell on both sides, so every kit device lies within the width of its own cell (2.3 um at most) of a tap. A p+ ring 1 um outside the deep n-well ties the substrate to VSS. The pins are listed below. All are on metal 2, at the top or the bottom edge.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Connection
   * - VBULKP
     - top
     - n-well ring, deep n-well, P array ring and the n+ taps of the kit row
   * - VBULKN
     - top
     - isolated p-well: the island's p+ ring, the N array ring and the p+ taps of the kit row
   * - VDD
     - bottom
     - P array sources
   * - VSS
     - bottom
     - N array sources, the kit row's ground rail and the substrate ring
   * - VREF
     - top
     - gates of both arrays, joined in metal 1 above the substrate ring
   * - DP, DN
     - top
     - drains of the P and the N replica
   * - DPREF, DNREF
     - top
     - drains of the P and the N reference, whose gates and sources are at VDD and VSS
   * - A1, Y1, VPWR1
     - bottom
     - input, output and supply of ``inv_1``
   * - A4, Y4, VPWR4
     - bottom
     - input, output and supply of ``inv_4``

The schematic ``designs/abbg/portil_island.spice`` instantiates the four arrays and the kit's own subcircuits of the two inverters. The tap cells hold no device and are left out of it. The figures below are from ``signoff run signoff/abbg.toml`` on 2026-12-23, where the cell passed drc, lvs (298 devices and 15 ports) and pex.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um\ :sup:`2`)
     - Wiring capacitance (fF)
   * - ``portil_island``
     - 2944.64
     - 687.66

The extracted netlist holds the well capacitances (289 fF from VBULKP to VSS and 182 fF from VBULKN to VBULKP) but no well diodes, because Magic does not extract the junctions of the deep n-well and the isolated p-well. Their leakage loads the bulk drivers, and the figures of this project, made on the extracted netlist, leave it out.

The wiring capacitance of each drain and its reference is listed below, summed from the netlist that ``signoff extract signoff/abbg.toml`` wrote from the layout built by ``make all`` on 2026-12-22. The junctions of the 64 drain devices are equal between each replica and its reference and are not included.

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - To its own bulk (fF)
     - To the other bulk (fF)
   * - DP
     - 27.1887
     - 4.3942
     - 0.1379
   * - DPREF
     - 27.1884
     - 4.3942
     - 0.1376
   * - DN
     - 24.6947
     - 3.9778
     - 0.1430
   * - DNREF
     - 24.6929
     - 3.9780
     - 0.1429

The replica's 11.5 to 11.8 fF to VREF appears on its reference as VSS or VDD, because the reference's gate is tied to its source.

7 Paired Structures
===================

``portil::abba`` and ``portil::mirror`` place paired leaves on their tile pitch and strap each unit's pads in metal 2. The straps run vertically over the tiles on fixed tracks, 0.26 um wide at a pitch of 0.4 um from 0.23 um inside each tile, so a tile of 3.2 um holds seven and one of 2.4 um five. A strap takes a via at every pad of its own net in its column and passes over the others. It ends on a metal 1 bus, 0.3 um wide at a pitch of 0.6 um, that runs the width of the structure above the tiles. The first bus lies 1.3 um clear of the tiles, which leaves room for a guard ring 0.3 um from them, and the source bus lies the same distance below. The source rails of every row are strapped in the two end columns. Each bus carries a pin at its left end, and ``portil::pins`` gives the pin boxes to the level above.

A pair is one row: the A unit's dummy, then A B B A repeated COUNT/2 times, then the B unit's dummy. A and B share one centroid for any COUNT, and a linear gradient along the row cancels. Each unit's drain takes the first strap of its column and its gate the second.

A mirror array places the units of RATIOS in a grid whose side is the square root of the unit count rounded up, made odd on both sides where a group of odd count needs the centre slot. Every other slot is paired with its image under a half turn about the centre, and the pairs are dealt out from the centre outward, each to the group that lags furthest behind its share, so every group spreads over the whole grid and keeps the array's centroid. Slots left over hold dummies, and a border of dummies closes the grid on every side. The group of one odd count takes the centre. A second group of odd count cannot, so its last unit takes one slot of a pair and its centroid moves off the centre by at least one tile (for ``{1 1 2}``, 2.3 um on ``portil_dacunit``). Group n's drains take strap n - 1 of every column and the gate the strap after the last group.

The two structures of the generator are built by ``designs/abbg/arrays.tcl``, each inside a guard ring 0.3 um clear of its tiles, with its pins renamed. The DAC's array holds the 16 reference units and the weights 1, 2, 4, 8 and 16 of ``portil_dacunit`` in a 7 by 7 grid, the single unit of weight 1 at the centre and two spare slots as dummies, in a p+ ring. Its pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Connection
   * - REF
     - drains of the 16 reference units (bus D1)
   * - I1, I2, I4, I8, I16
     - drains of the weights 1 to 16 (buses D2 to D6)
   * - G
     - every gate
   * - S
     - every source and dummy
   * - B
     - the p+ ring, which is the substrate under the array

The input pair of ``portil_ap`` and ``portil_an`` holds XI1 and XI2, each as two units of ``portil_thickpunit`` in A B B A, in a thick-oxide n+ ring. Both amplifiers have the same pair (W 4 um by L 1 um), so one cell serves both. Its pins are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Connection
   * - D1, REF
     - drain and gate of XI1 (buses DA and GA)
   * - D2, IN
     - drain and gate of XI2 (buses DB and GB)
   * - TAIL
     - every source and dummy
   * - VDDBB
     - the n+ ring and the n-well

The schematics ``designs/abbg/portil_dac_mirror.spice`` and ``designs/abbg/portil_input_pair.spice`` are written apart from the build, unit by unit, with the dummies. The figures below are from ``signoff run signoff/abbg.toml`` on 2026-12-22 (report ``build/signoff/abbg/report.json``), where both cells passed drc, lvs (81 devices and 9 ports, 6 devices and 6 ports) and pex.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um\ :sup:`2`)
     - Wiring capacitance (fF)
   * - ``portil_dac_mirror``
     - 847.68
     - 234.87
   * - ``portil_input_pair``
     - 150.30
     - 34.73

The centroid check, ``checks/centroid.tcl``, reads a saved array and prints each group's centroid offset from the centre of all its tiles, dummies included, in um. Groups are named by the instance names that ``abba`` and ``mirror`` give (``A_1``, ``D3_2``, ``dummy_5``). It fails when a group lies more than a limit from the centre (``-limit``, 0 um by default) and on a file that it cannot read whole. ``make test`` runs it on both arrays above, and every group of both lies 0.0000 um from its centre. Its figures were compared with hand calculations on an A A B B row, where each group lies one pitch (2.4 um) off the centre (``tests/centroid.test``), and on the mirror of ``{1 1 2}``, whose second group of weight 1 sits one tile row under the centre, 2.3 um (``tests/structures.test``).

8 Around a Structure
====================

A structure carries no body tap of its own. Magic's full rules fail a bare row of three ``portil_nunit`` on the kit's latch-up rule LU.2 (no p+ tap within 15 um of the n diffusion) and on nothing else. Each paired N leaf checked alone fails LU.2 in the same way, and ``portil_thickpunit`` and its dummy fail LU.3 (no n+ tap within 15 um of the p diffusion) and nwell.4 (an n-well without a contacted n+ tap). Each structure therefore needs a guard ring, or taps within 15 um of every device, before it passes the kit's rules. Around thick-oxide devices the ring must be ``mvptap`` or ``mvntap``. The tests place each paired unit leaf between its two dummies, and in a row of three, inside its ring, and each passes Magic's full rules there. Note that Magic's DRC paints its errors into the cell it checks, and a thick nfet leaf checked bare, with its LU.2 error, no longer extracts as a device in the same session, so the tests extract each leaf before any rule check.
