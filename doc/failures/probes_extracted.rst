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

The headroom now comes from the testbench. For each node, a replica of one
always-on source slice (nsrc = 2) in benches/fixture.sp has its gates on vbp
and vbpc and its drain held at the node's voltage by a buffer, so its margin
is the slice's own at every corner, and the node voltages are reached by
their schematic names on the extracted core. The integrator bias is read the
same way, from replicas of INT1's half and full diode units whose gates
follow INT1's node. The block bench still reads device gm and groups noise by
instance path, so it runs on the schematic core through ``make blocks``.
