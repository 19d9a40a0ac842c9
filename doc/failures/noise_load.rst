.. ==============================================================================
.. noise_load.rst   load noise counted in the filter's noise
.. ==============================================================================

Load noise counted in the filter's noise
========================================

The first noise bench took ``v(out)`` across the diode load. A per-device
summary of .noise at tt, 20 MHz setting, showed the load diode giving 20% of
the output noise power, so the filter was charged with the noise of the next
stage.

The bench now reads the current into the load through a 1 Ohm
transresistance on the sense source. The load stays in place for the
operating point and the loading of the output, but its own channel noise
circulates inside it and no longer counts.
