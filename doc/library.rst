==============
Portil Library
==============

1 Design
========

Portil builds matched structures in Magic 8.3 by placing hand-drawn leaf cells on a fixed pitch. The leaf cells hold every device layer. The procedures only place cells, and draw taps, contacts and metal for rings and straps, so a structure is exactly as good as its leaves. Every procedure creates a new cell and returns its name, and the caller places it with ``portil::place CELL X Y`` (origin at X Y, in um).

2 Leaf Cells
============

The leaf cells are listed below. Each unit is the device of the kit's ``sky130_fd_sc_hd__inv_1`` that it replicates, drawn alone in its own diffusion with two or three contacts on each side, as in that cell.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Device
     - W x L (um)
     - Tile (um)
     - Rail centres (um from the origin)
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

The rails are horizontal metal 1, 0.30 um wide, and run the full width of a unit tile, so units in a row connect by abutment. The P tiles are covered by n-well to their edges, so their wells merge. A dummy has the unit's diffusion, poly and contacts, with its drain, gate and source tied together in local interconnect. It therefore carries no channel current whatever its body does. Its rail B is a metal 1 pad held 0.14 um inside the tile, clear of the neighbouring unit's rails, and the caller straps it to the body ring. The rail positions are held in ``portil::track`` and the tile size in ``portil::leaf_size``.

3 Procedures
============

The public procedures are listed below. Boxes are ``{x0 y0 x1 y1}`` in um on the 5 nm manufacturing grid.

.. list-table::
   :header-rows: 1

   * - Procedure
     - Result
   * - ``portil::row CELL COUNT``
     - cell ``CELL_rowCOUNT``: COUNT units at the tile pitch in one orientation, with the unit's dummy at each end
   * - ``portil::guard_ring BOX TYPE``
     - cell ``portil_ring_TYPE_WxH``: a closed ring 0.41 um wide, whose inner edge lies on BOX, of p+ tap (``ptap``) or of n+ tap in n-well (``ntap``), contacted by licon and mcon on every side and covered by metal 1; the cell's origin is BOX's lower-left corner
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

The n-well of an ``ntap`` ring covers the ring and everything inside it, and reaches 0.18 um past the ring. The contact rows of the left and right sides stop 0.2 um short of the top and bottom rows, so the cuts at a corner keep their spacing. This sets the smallest box to 0.35 um on each side, which still leaves one contact on every side.

The deep n-well island keeps the n-well 0.1 um beyond the 0.4 um that it must reach past the deep n-well, and its hole 0.27 um beyond the 1.03 um that it must stay inside. The p+ ring sits 0.27 um clear of the hole's edge. The isolated p-well is the unpainted well plane over the deep n-well, which Magic extracts as the node of the p+ ring, so nothing inside needs a p-well layer. Any n-well drawn inside the hole joins the deep n-well, and so the n-well ring, as one node. The smallest BOX is 4.31 um on each side, set by the two rings and the 0.35 um interior of a guard ring, which is above the 3.0 um that the deep n-well needs.

4 Errors
========

A bad argument stops the procedure with a Tcl error that names the argument, before any cell is created. The cases are listed below.

.. list-table::
   :header-rows: 1

   * - Argument
     - Refused when
   * - CELL
     - it names no unit leaf, or the unit's or the dummy's file cannot be read from ``portil::leaf_dir``
   * - COUNT
     - it is not an integer of 1 or more
   * - BOX
     - it is not four numbers, a corner is off the 5 nm grid, it is empty or inverted, or a side is under 0.35 um
   * - TYPE
     - it is neither ``ptap`` nor ``ntap``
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

The cell ``portil_island``, built by ``designs/abbg/island.tcl``, holds the loads that the generator biases. A deep n-well island of 52.5 by 21.0 um carries the two replica arrays side by side and, below the N array, a row of the kit cells ``sky130_fd_sc_hd__tap_1``, ``inv_1``, ``tap_1``, ``tap_1``, ``inv_4`` and ``tap_1``, placed by reference. The rails of the row are cut between the two inverters, so each inverter has a supply of its own. Every body tap of the row is strapped in metal 1, the n+ taps to the P array's ring and the p+ taps to the island's p+ ring, and each inverter abuts a tap cell on both sides, so every kit device lies within the width of its own cell (2.3 um at most) of a tap. A p+ ring 1 um outside the deep n-well ties the substrate to VSS. The pins are listed below. All are on metal 2, at the top or the bottom edge.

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
     - drains of the P and the N array
   * - A1, Y1, VPWR1
     - bottom
     - input, output and supply of ``inv_1``
   * - A4, Y4, VPWR4
     - bottom
     - input, output and supply of ``inv_4``

The schematic ``designs/abbg/portil_island.spice`` instantiates the two arrays and the kit's own subcircuits of the two inverters. The tap cells hold no device and are left out of it. The figures below are from ``signoff run signoff/abbg.toml`` on 2026-12-22, where the cell passed drc, lvs (154 devices and 13 ports) and pex.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um\ :sup:`2`)
     - Wiring capacitance (fF)
   * - ``portil_island``
     - 1567.07
     - 366.87

The extracted netlist holds the well capacitances (149 fF from VBULKP to VSS and 91 fF from VBULKN to VBULKP) but no well diodes, because Magic does not extract the junctions of the deep n-well and the isolated p-well. Their leakage loads the bulk drivers and does not reach the replica drains.
