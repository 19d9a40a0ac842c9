.. ==============================================================================
.. off_unit_holds.rst   ripple at low supply in the cold, from the off units' holds
.. ==============================================================================

Ripple at low supply in the cold
================================

Two crossings that no configuration ran missed the ripple row on the
extracted core, after the documented trim search with exactly 10 uA into
iref.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 12 12

   * - Crossing
     - Setting
     - Level, code
     - Edge
     - Ripple
   * - ff, 1.62 V, -40 C, passives low
     - 2 MHz
     - 0, 31
     - +0.28%
     - 1.127 dB
   * - tt, 1.62 V, -40 C
     - 20 MHz
     - 0, 22
     - -0.17%
     - 1.149 dB

The gain fell steadily through the passband, so the lossless integrators
carried too much loss. The core's PMOS sources kept 0.113 to 0.12 V of
margin, so the search's headroom guard did not see it.

Cause
-----

Every off group of NMOS units had its source held at its own drain by an
NMOS of 0.42/0.15 um with its gate at vdd. For a diode or a plain copy that
drain is a core node, about 0.9 V at level 0 in the cold, so the hold had
0.7 V of gate drive against a threshold raised by the cold and by 0.9 V of
body bias: about 145 kOhm at ff, 1.62 V, -40 C (schematic operating point).
Each group's source net carries up to 0.3 pF of junctions and wiring in the
extracted core, and through that resistance it hung on the node as a
conductance that rose with frequency. The resistance grew quickly as vdd
fell, which the runs showed as follows, all at ff, -40 C, level 0, code 31,
2 MHz on the extracted core (ac analyses of copies of the ac deck).

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 12 12

   * - vdd
     - 1.98 V
     - 1.71 V
     - 1.68 V
     - 1.64 V
     - 1.62 V
   * - Edge
     - +6.1%
     - +4.1%
     - +3.2%
     - +1.2%
     - +0.3%
   * - Ripple
     - 0.76 dB
     - 0.49 dB
     - 0.42 dB
     - 0.84 dB
     - 1.13 dB

The node admittances, from one injection a node at 1.71 and 1.62 V, showed
the own conductance of every node rising by 1 to 1.6 uS at 2 MHz against
0.16 uS at 0.2 MHz, with small new couplings between every pair of nodes.
Large capacitors on the rest nodes, on the followers' gate lines or on the
bias lines changed nothing. A 1 kOhm resistor across each hold whose far
side is a core node took the ripple at 1.62 V to 0.67 dB and the edge's
move between 1.71 and 1.62 V from 3.8% to 0.7%.

The same groups were behind the peak at ss, 1.62 V, 85 C with low MIM
(doc/failures/crossing_ripple.rst): there the holds conduct well, so the
source nets stood on the nodes as plain capacitance, about 0.3 pF on every
integrator node and on each splitter node, whose poles they lowered.

Fix
---

A diode or plain copy group's source is now pulled to vdd by a PMOS whose
gate is the group's own switch gate, so switch and hold form an inverter on
the source. An off unit then has its gate on its node, its drain on a node
at nearly the same voltage and its source at vdd, and conducts neither way.
The loss copies and the k copies drain into ld and kd near 0.5 V, where the
NMOS hold has 1.1 V of gate drive, so they keep it. S5's output copy drains
into outc, also near 0.5 V, and a source at vdd would let its off units
conduct backwards into the output, so the splitter's o2 groups take both
devices to the port h2: vdd at S1 and S3, outc at S5. tests/test_layout.py
fails if any hold ties a unit's source to a core node.

Attempts
--------

Each run was ``signoff sim crossings/hagladder_crossings.toml BENCH
--samples 0`` on the extracted core at the locked corners and the
crossings, or the same decks with an edited copy of the extracted netlist.

1. The PMOS holds alone, added to a copy of the extracted netlist: ripple
   at 2 MHz at most 0.81 dB and 0.41 dB at ss_passives_low, but the
   splitter nodes lost about 40% of their capacitance at 2 MHz and 17% at
   20 MHz, their poles rose, and the loss tuned against the old lag was too
   much at 20 MHz: 1.06 dB at tt, 1.62 V, -40 C and 0.87 dB at ff_cold.
2. The loss copy's range units back at 1.75 um, drawn and extracted:
   ripple at most 0.93 dB everywhere, but rejection at 2 MHz fell to
   48.2 dB at ff_cold and 49.4 dB at tt, under the 50 dB stretch row, and
   the integrator nodes had lost 3 to 4% of their capacitance at 2 MHz and
   1.0 to 1.5% at 20 MHz (admittance runs at tt), so ff, 1.62 V, 85 C,
   2 MHz landed a code lower with 39.37 dB of dynamic range against
   39.60 dB.
3. The model bench's parameters, varied one at a time in the Verilog-A
   model, put the rejection loss on the coupling from iin to n5 (doubling
   its 9 fF cost 2.3 dB). In S3's fan channel the tracks of iin and n5 ran
   side by side for 73 um, because the channels sorted their tracks by
   name. The tracks now follow the ladder: rejection 50.9 dB or more.
4. Six more MIM units (two on INT1, one on each other node): the 2 MHz
   codes returned, but at ss_hot, 20 MHz the output source's cascode kept
   only 0.087 V against the load diode.
5. Three more MIM units, on INT1, INT2 and INT3, and the pm_a capacitor
   0.84 times as wide, since the off units' gate overlap now reaches vdd:
   ripple at most 0.934 dB at every one of the fifteen corners and
   crossings at both settings, rejection 51.1 dB or more, headroom 0.103 V
   at ss_hot, 20 MHz, and 39.50 dB of dynamic range at ff, 1.62 V, 85 C,
   2 MHz. Taken.

Result
------

The change is drawn, extracted and signed off in
signoff/hagladder_core.toml. Supply rejection at 2 MHz moved: 41.2 dB at
ss_cold and 44.6 dB at ss_hot against 43.0 and 50.3 dB before, 47.1 and
48.9 dB at tt and ff_cold against 48.0 and 43.0 dB. The binding 34 dB holds
at every corner, and the 45 dB stretch row stays missed. The planted
s3_extra_unit fault moves ripple_2m past 1 dB again (1.030 dB at ss_cold and
1.038 dB at ff_cold, 2 MHz).
