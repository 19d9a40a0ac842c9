.. ==============================================================================
.. fan_rest_drain.rst   divided fans 16 to 29% below their counts
.. ==============================================================================

Divided fans fell below their unit counts
=========================================

Every divider fan divided 16 to 29% below its unit count at tt and ss_cold
(S1 to S3 -29%, S3's k outputs -18 to -19%, S5 to S3 -26%, the loss fans
-24.5%). The loss counts had been tuned on top of that error.

Cause
-----

Two effects added. The rest fingers drained to vdd, with 1.3 V across them,
while the divided fingers drained into nodes near 0.69 V, with 0.17 to
0.20 V across them, close to the knee of a 1 um device. In the schematic,
each fan output was also one device of its whole width, so a 1.1 um output
and a 28.6 um rest device fell in different width bins of the model and
differed by about 20% at equal bias. The drawn fans are equal fingers, so
only the first effect reached the extracted core.

Fix
---

Every fan output is now m equal fingers in the schematic too (m= on the
kit's device, with mult for its mismatch), and the rest fingers drain into
a rest node in each block, held at the nodes' voltage by an NMOS follower
from vdd. The follower's gate line comes from a replica of half a node unit
at half a unit's current under a follower replica at the same density, so
the replica is the only added current. The follower has one always-on unit
and nine range units whose gates are switched, so its density holds at both
settings. Unused k outputs of S1 and S5 join their block's rest node.

The block bench (``make blocks``, schematic core) now prints each divided
ratio against its finger count. The largest error is 1.31% at tt, 2 MHz,
1.37% at ss_cold, 2 MHz, 0.89% at ss_cold, 20 MHz, and 1.85% at ss_hot,
2 MHz, where the replica's source has little room under its gate line. At
ff_cold, 2 MHz it is 2.52%, because the narrow width setting doubles the
nodes' density while the replica keeps the full width's.

With the correct ratios the loss fans gave too much loss, and they were
retuned on the extracted core to 1 of 7 fan units, with the loss copy's
range units widened from 1.4 to 1.6 um for the 20 MHz setting's larger lag.
``signoff sim signoff/hagladder.toml ac`` then gave a worst ripple of
0.76 dB (ss_hot, 2 MHz), an edge within 0.65%, and rejection of at least
49.8 dB, with 50.2 dB at ss_cold, 2 MHz, where it was 46.5 dB.
