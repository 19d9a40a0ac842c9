.. ==============================================================================
.. output_gain.rst   output gain and the integrator bias over corners
.. ==============================================================================

Output gain and the integrator bias over corners
================================================

With the output built like a core node (a 3 I_B source into the load and
S5's double copy sinking from it), ``signoff sim signoff/hagladder.toml ac``
printed an output-to-integrator ratio of 0.80 at ss_cold and 1.03 at
ff_cold. Two causes were found.

The load is a regular-Vt diode, which sits well above the lvt nodes at
ss_cold, so S5's short output copy ran at a larger drain voltage than its
diode and sank more current. The copy now drains through a common-gate device
on vbnc, at the density of the divider fans, so the load's voltage no longer
sets its current.

The bench's replica of INT1's diode was one full unit, while the 2 MHz
setting runs on two half units, whose narrow-width threshold differs. At
ss_cold, 2 MHz it read 10.5 uA against 9.46 uA in the diode itself. The
replica now holds the two half units and one full unit, each with its
switch, and the trim sums them as the width and range set them.

The ratio now lies between 0.93 and 1.12 over the corners (schematic), which
is the DC balance of the whole ladder, and the passband gain between -1.0 and
-2.2 dB.
