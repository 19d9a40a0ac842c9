.. ==============================================================================
.. supply_rejection.rst   supply rejection of the gate-switched sources
.. ==============================================================================

Supply rejection of the gate-switched sources
=============================================

The first cut switched its PMOS sources with devices in series with their
sources, in triode with their gates at vss, and missed supply rejection at
ss_cold with 26.2 dB (2 MHz) and 28.2 dB (20 MHz). Every step below was run
with ``signoff sim signoff/hagladder.toml psr`` on the schematic with
estimated wire loads.

Attempt 1: gate switching with the off middles held at the node
---------------------------------------------------------------

The nine range slices of every source took their gates from vbps, a copy of
vbp that the bias block pulls to vdd at the 2 MHz setting, and an off
slice's middle node was held at its own node through a small NMOS. The
supply rejection fell to 20.2 dB at tt, 2 MHz. Holding the middle at the node
hung the off slices' drain junctions and gate overlaps, all referred to vdd,
directly on the node. The off slices now switch their cascodes too (vbpcs)
and a PMOS holds their middle at vdd, so no off slice puts supply
capacitance on a node. The 2 MHz setting then rose to 26.4 dB at tt.

Attempt 2: the gate lines' capacitance to ground
------------------------------------------------

A scratch copy of the ss_cold, 20 MHz deck with the supply split showed the
input-referred ripple flat at 0.1 to 0.25 uA from 0.1 to 10 MHz, and with
vbp, vbps, vbpc and vbpcs tied to vdd through 1 nF it fell to 0.02 uA. The
80 fF of estimated wire on each line, against the few picofarads of gate
capacitance to vdd, let vbp lag vdd by about 1% of the ripple. A 34 pF
regular-Vt MOS decap did little, because at ss_cold its gate sat near
threshold. vbp and vbps carried 100 pF each, and vbpc and vbpcs 45 pF
each, of lvt PMOS gate capacitance to vdd, in 10 um fingers of 4 um length.
The pass gate between the DAC and vbp, with 200 pF behind it, puts a corner
near 300 kHz between vbp and the DAC, whose capacitance to ground holds
itune back from vdd at the higher frequencies.

Result
------

On the schematic the worst figure became 38.8 dB (ff_cold, 20 MHz), with
39.8 to 47.3 dB elsewhere. On the extracted core, whose vbps wiring carries
about 0.37 pF to vss, the same 100 pF gave 33.6 dB (ss_cold, 20 MHz) and
33.8 dB (ff_cold, 2 MHz). A pass gate ten times wider between vbp and vbps
made it worse (33.3 dB), through its own capacitance to ground. 200 pF on
each of vbp and vbps gave 35.4 to 36.5 dB at ss_cold and ff_cold on the
extracted core (single-bench runs), and that is the present design. The 45 dB stretch row is met only at ss_hot,
2 MHz. What is left near the edge is the drain junctions and gate overlaps
of the cascodes that stay on, which no bias line can remove.
