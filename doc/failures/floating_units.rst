.. ==============================================================================
.. floating_units.rst   2 MHz operating point fell back to transient
.. ==============================================================================

2 MHz operating point fell back to transient
============================================

In the first whole sign-off run, the noise bench at the 2 MHz setting (tt,
ss_cold and ff_cold) reached its operating point only through ngspice's
transient fallback, after gmin and source stepping had failed. At the 2 MHz
setting nine of the ten units of every device have their range switch open,
so each of their source nodes is held by nothing but the leakage of an open
switch and a device in cut-off. Starting guesses on the signal nodes did not
help, because those nodes were never the problem.

The sign-off configuration now puts a 1 TOhm shunt on every node
(``rshunt=1e12``), which gives those nodes a DC path at picoamperes. The same
benches then converged by gmin stepping alone at all three corners, with the
same figures as before (noise bench, schematic).
