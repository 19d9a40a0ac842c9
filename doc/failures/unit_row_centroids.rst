.. ==============================================================================
.. unit_row_centroids.rst   switched subsets off their diode's centroid
.. ==============================================================================

Switched subsets off their diode's centroid
===========================================

The layout interdigitated each unit row over all its units and counted a
small part as a whole place, so only the full 20 MHz set of a copy shared
its diode's centroid. The units that conduct at 2 MHz sat up to 46 places
from their diode's (S1's k copy against its diode, width level 1), and at
20 MHz a narrow level left up to 3.5 places. Extraction carries no
gradient, so no simulation showed it.

Cause
-----

The placement balanced each copy as one group. The width groups that a
setting and level switch on were never centred on their own, and the
single parts of every copy went wherever the shares left room.

Fix
---

Each unit's group is now read from the netlist as the gate net of the
switch in its source. Every group of two or more units is placed in
mirrored pairs about the row's centre, so each is centred exactly and so is
any union of them. The single parts of every copy fill the middle of the
row, ordered to bring each copy's conducting parts nearest its diode's at
every level. tests/test_layout.py builds every block's row without Magic
and holds each copy's conducting centroid to its diode's at every setting
and level, within 0.25 places at 20 MHz and 1 place at 2 MHz (2 places in
the splitters, whose four copies share two neighbours of the diode's
parts). The row grew by 14 dummy places, and the core by about 2.5%.
