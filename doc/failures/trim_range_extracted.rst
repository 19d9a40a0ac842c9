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
worst -1.43% at ss_hot, 2 MHz. The trim search still ends on code 63
at ss_hot at both settings on the extracted core (codes 48 and 49 on the
schematic), so that corner has no trim range left. Fewer capacitor units
per node, by about the extracted wiring, would restore it.
