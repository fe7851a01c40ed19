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
   * - ``portil::place CELL X Y``
     - an instance of CELL with its origin at X Y in the edit cell
   * - ``portil::track CELL NET``
     - the centre of rail NET of a leaf, in um
   * - ``portil::leaf_size CELL``
     - pitch and height of a leaf tile, in um

The n-well of an ``ntap`` ring covers the ring and everything inside it, and reaches 0.18 um past the ring. The contact rows of the left and right sides stop 0.2 um short of the top and bottom rows, so the cuts at a corner keep their spacing. This sets the smallest box to 0.35 um on each side, which still leaves one contact on every side.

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
