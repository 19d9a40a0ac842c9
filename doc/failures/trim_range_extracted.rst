.. ==============================================================================
.. trim_range_extracted.rst   trim ran out on the extracted core at ss_hot
.. ==============================================================================

Trim ran out on the extracted core at ss_hot
============================================

The first whole run of ``signoff/hagladder_core.toml`` met edge_extracted at
tt, ss_cold and ff_cold, and missed it at ss_hot with -3.28% at the 2 MHz
setting (-1.56% at 20 MHz), where the trim search ended on code 63. The
capacitor array then interleaved the five nodes unit by unit, so every row
of the array carried a metal3 track for each node across its whole width,
with vss shields between the tracks. Each node picked up 0.75 to 1.2 pF of
wiring to vss beside its 5.8 to 12 pF of MIM, against the 0.5 pF of node
parasitics that the capacitor counts allow for.

The array now places each node's units in runs along its rows, mirrored
about the centre, so every node still has its centroid at the centre while
a row holds only one to three nodes. Each node has a trunk on both sides of
the array, and a unit joins the track from the nearer side. Node wiring fell
to 0.6 to 1.03 pF, of which about 10 fF a unit is the unit's own fringe from
top plate to bottom plate, and the run met edge_extracted at every corner:
worst -1.43% at ss_hot, 2 MHz. The trim search still ended on code 63
at ss_hot at both settings on the extracted core (codes 48 and 49 on the
schematic), so that corner had no trim range left.

Every node capacitor now has about 10% fewer units than the schematic
alone would ask for (37, 36, 66, 32 and 39), which matches the 1.4 to 2.0 pF
of wiring and fringe that extraction puts on the scaled array. On the
extracted core the trim then ends on codes 22 at tt and 55 and 48 at ss_hot
(2 and 20 MHz), with the edge within 0.6% at every corner.
