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
help.

The sign-off configuration now puts a 1 TOhm shunt on every node
(``rshunt=1e12``), which gives those nodes a DC path at picoamperes. The noise
bench then converged by gmin stepping alone at tt and ss_cold, with the same
figures as before. At ff_cold, 2 MHz setting, the operating point inside the
noise analysis still falls back to a transient one, although every operating
point of the trim search before it converges. More gmin and source steps
(100 each) and a second operating point just before the noise analysis did
not change that (schematic, run by hand in the sign-off run's folder). The
sign-off run notes the fallback, and the case stays open until the range
units get a defined off state.

Every off unit now has a defined state and the shunt is gone. An off NMOS
unit's source is held at its own drain by a small switch on rangeb (or rwb,
wideb), so no unit conducts backwards, and an off PMOS slice has its main and
cascode gates at vdd and its middle held at vdd. In the runs of every bench at
all four corners after that change, every operating point, the noise
analysis's included, converged by gmin stepping alone.
