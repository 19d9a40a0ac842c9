.. ==============================================================================
.. well_tap_distance.rst   PMOS sources too far from their well tap
.. ==============================================================================

PMOS sources too far from their well tap
========================================

The first drawing of the whole core had an LVS match and a clean KLayout
deck, but Magic's full rules found 180 places where p-diffusion lay more than
15 um from an n-tap (LU.3). Each block's PMOS row had one n-tap strip, along
the source and drain side, and the main source devices are 16 to 17 um wide
single fingers, so their far ends sat about 17 um from it.

The PMOS row now has a second n-tap strip along its gate side, joined to the
vdd track of the bias channel above it. Both rule decks then reported no
violation (``signoff run signoff/hagladder_core.toml --only drawn``).
