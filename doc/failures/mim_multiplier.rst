.. ==============================================================================
.. mim_multiplier.rst   capacitor array ignored its multiplier
.. ==============================================================================

Capacitor array ignored its multiplier
======================================

The first AC run of the core put the -3 dB point at 206 MHz instead of
21.8 MHz, with the DC gain where it belonged. Each node capacitor was one
cap_mim_m3_1 instance of 10 x 10 um with ``mf=33``, as xschem's symbol
writes it. The kit's subcircuit takes ``mult``, and ngspice multiplies an
instance only by ``m``, so every node had one 206 fF unit.

The array now gives the unit count with ``m`` (``m=33``), which ngspice
applies to the subcircuit and the layout check counts. A quick AC run of one
unit and of ``m=33`` (206 fF and 6.80 pF) confirmed it before the filter was
run again.
