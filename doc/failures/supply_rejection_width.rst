.. ==============================================================================
.. supply_rejection_width.rst   supply rejection at 20 MHz after the width trim
.. ==============================================================================

Supply rejection at 20 MHz after the width trim
===============================================

The whole run of the filter with the width trim, the fans' rest nodes and
the drawn DAC gave a supply rejection at 20 MHz of 32.9 dB at tt, 31.4 dB
at ss_cold, 31.9 dB at ff_cold and 34.5 dB at ss_hot, against 34 dB and
against 37.5 dB at tt before these changes. The 2 MHz setting improved, to
35.6 to 39.5 dB. At tt, 20 MHz the input-referred ripple gives 52 to 57 dB
up to 8 MHz and falls to 32.9 dB at the edge, so the ripple enters at an
inner node and rises with the filter's own gain near the edge.

Runs so far
-----------

Each run was ``signoff sim signoff/hagladder.toml psr --corner C --samples 0
--at fe_mhz=20`` on the extracted core, in a copy of the design.

- The bias master at twice its gm, with four slices and a DAC of 1 uA
  units for the same I_B per code, gave 32.99 dB at tt and 31.5 dB at
  ss_cold, no change.
- Four times the decoupling on vbp, vbps, vbpc and vbpcs gave 35.66 dB at
  tt. That decoupling would slow the lines' settling four times, past what
  the function and step benches wait for, so it is not a fix.
- The DAC as a schematic in place of its extracted layout gave 32.94 dB at
  tt, no change.
- The schematic core with estimated wire loads gave 40.4 dB at tt
  (width level 1, code 16).

Cause and fix
-------------

Not yet found. The runs point to the drawn core, whose extracted wiring and
added width groups and rest nodes the schematic lacks, and to a path that
more decoupling on the gate lines only dilutes. The next runs split the
supply by block, by line and by n-well in a copy of the bench, as the
review's F3 run did.
