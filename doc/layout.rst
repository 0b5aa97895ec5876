.. ==============================================================================
..  layout.rst   drawn bit cell, replica cell and array
.. ==============================================================================

Drawn core
==========

1. Bit cell
-----------

The bit cell is drawn at a pitch of 3.8 um by 5.0 um (19.0 um2). Its six
transistors take the lower half of the cell, and a 2.3 um by 2.6 um MIM
(about 9.4 fF typical, 8.5 fF at cap bcs) covers most of it. The MIM, rather
than the transistors, sets the pitch. Its Metal5 bottom plate must enclose it
by 0.6 um and keep 0.3 um from the next column's plate, and the TopMetal1
strap to its top plate must be 1.64 um wide and 1.64 um from the next row's
strap. Every cell holds its own substrate and well tie, so the latch-up rules
hold for a cell on its own as well as in the array.

The MIM's top plate (TopMetal1) is node Q and its Metal5 plate is node QB.
Both nodes rise to Metal5 through stacked vias on their own Metal2 risers, and
each Via4 is kept at least 0.9 um from the MIM.

The routing layers are used as follows.

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Layer
     - Direction
     - Nets
   * - Metal1
     - local
     - Q and QB cross-couple, contact pads
   * - Metal2
     - vertical
     - VSS (shared on the cell edge), BL, Q riser, VDD, QB riser, BLB
   * - Metal3
     - horizontal
     - WL, riser pads
   * - Metal4
     - none
     - riser pads
   * - Metal5
     - plate
     - QB plate, Q landing
   * - TopMetal1
     - strap
     - Q

Odd columns are mirrored, so each pair of columns shares either its VSS edge
(VSS contacts, substrate tie and VSS line) or its wordline edge (the wordline
contact). Shared contacts are drawn whole in both cells, centred on the edge,
so a cell at the array edge is complete. Rows are repeated without mirroring,
because mirrored rows would bring two TopMetal1 straps closer than 1.64 um.

2. Replica cell and array
-------------------------

The replica cell is the bit cell with its left node held at VDD. It reads
through the right pass gate, next to its outer wordline contact, and the left
pass gate is a dummy whose gate poly is cut off and tied to VSS on the cell's
left edge. The MIM's top plate moves to the right riser, so that it stays on
the node that reads 0. Its BLB track carries RBL.

The array holds 16 by 16 bit cells and one replica column. The replica column
sits 1.0 um beyond column 15, so that its own VSS contacts and dummy gate
contact clear those of column 15. Rows 0 to 7 of the replica column are on
RWL, which runs on Metal2 0.9 um outside RBL, and rows 8 to 15 hold their pass
gates on VSS. Metal3 straps across the top join the VSS and VDD lines.

The array's ports are labelled on metal in its top cell, as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 14 66

   * - Port
     - Layer
     - Place
   * - BL0 to BL15, BLB0 to BLB15
     - Metal2
     - bottom end of each bitline
   * - WL0 to WL15
     - Metal3
     - left end of each wordline
   * - RBL
     - Metal2
     - bottom end of the replica column's BLB track
   * - RWL
     - Metal2
     - outer line of the replica column
   * - VDD, VSS
     - Metal3
     - straps across the top

3. Build and checks
-------------------

``make layout`` writes build/layout/bitcell.gds, replica_cell.gds and
array.gds from layout/core.py, and ``make picture`` remakes doc/array.png from
the array. signoff/array.toml runs the kit's DRC decks, LVS with Magic and
netgen, capacitance extraction and one row on the extracted array (the read
current of one cell into a held bitline, 15 uA or more). Its planted fault
leaves out the drain contact of a pull-up, which LVS must catch.

In signoff/veecap.toml the bit cell, the replica cell and the array carry
their layouts. The array is listed whole, so every bench that reaches it
simulates the extracted array, and the qcrit bench simulates the extracted
bit cell.

4. Extracted loads
------------------

The wiring capacitance that Magic extracts from the array is given below, as
the sum of every capacitor on the net. Junction and gate capacitance is not
included, since the device models carry it. The schematic estimates that the
drawn array replaces are given beside them.

.. list-table::
   :header-rows: 1
   :widths: 30 24 22 24

   * - Net
     - Extracted (fF)
     - Estimate (fF)
     - Largest part
   * - BL0 to BL15
     - 21.9 to 22.1
     - 12
     - VSS line and node Q
   * - BLB0 to BLB15
     - 18.0
     - 12
     - node QB
   * - WL0 to WL15
     - 16.0 to 16.1
     - 9
     - VSS and node QB
   * - RBL
     - 17.0
     - 12
     - replica nodes and VSS
   * - RWL
     - 5.7
     - 3
     - VSS and RBL

Cells at the array's edges differ from inner ones by under 1%, because every
cell is complete on its own and the shared contacts are drawn whole.
