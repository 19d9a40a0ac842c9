.. ==============================================================================
.. probes_extracted.rst   device probes failed on the extracted core
.. ==============================================================================

Device probes failed on the extracted core
==========================================

Once the core took its layout in ``signoff/hagladder.toml``, the ac bench
stopped with "no such device or model name" at the headroom print, which
read vds and vdsat of each always-on source through ``@m`` probes. The
extracted core is one flat subcircuit with renumbered devices, and its inner
nets are renamed (xint1/pm_a becomes xint1_pm_a), so neither the devices nor
the source middle nodes can be reached by their schematic names.

An estimate from the bias block's replica slice (xmnm and xmnc) was tried
and dropped. At ss_hot its middle node sat 0.12 V above the slices' and its
cascode vdsat was 0.39 V against 0.26 V, so it read 45 mV less margin than
the devices themselves.

The trim no longer prints headroom. Every filter bench includes
headroom.ctl, which runs only when the deck parameter headroom_probe is set,
and ``make headroom BENCH=ac CORNER=ss_hot`` runs a bench on the schematic
core with it set. The block bench reads device gm for the same reason and
runs on the schematic core through ``make blocks``. The core's own ac bench
includes neither.
