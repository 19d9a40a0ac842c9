.. ==============================================================================
.. power_headroom_replicas.rst   bench replicas counted in the filter's power
.. ==============================================================================

Bench replicas counted in the filter's power
============================================

The whole run after the width trim gave 5.31 mW at tt, 20 MHz, against
5.05 mW before it and the 5.3 mW budget. The rest nodes' replicas were
taken to be the cause.

Cause
-----

The width trim added nine headroom slices to benches/fixture.sp, one
always-on source slice at each node's voltage, read by benches/headroom.ctl.
They are buffered from the filter's nodes, but their sources sat on vdd, so
the power bench's supply current held their 0.19 mA. A copy of the run at
tt, 20 MHz with every group of the filter on a separate supply gave
2.949 mA in all, of which 0.187 mA flowed with the filter's own supply
terminals on the quiet copy.

Fix
---

The headroom slices take their supply from ehead, a voltage copy of vdd, so
the supply ripple of the psr bench still reaches them but their current is
not drawn through vsupply. tests/test_fixture.py fails when an instance of
the bench other than the filter conducts from vdd.
``signoff sim signoff/hagladder.toml power --corner tt --samples 0`` then
gave 4.971 mW at code 12, level 2, with the extracted core and DAC.
