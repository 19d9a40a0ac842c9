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

Split runs
----------

In a copy of the psr bench at tt, 20 MHz, the extracted core's supply
terminals were split by group: every element stayed, but a group not under
test sat on a quiet copy of vdd, so each group's share adds up to the whole.
The core's wiring capacitance was moved between vss and vdd in the same way.

- Without the core's wiring capacitance the figure was 40.6 dB: the path is
  in the wiring, not in the added devices.
- vbps had 0.96 pF to vss: the metal1 gate straps of the PMOS sources climb
  over 100 um of bare substrate from their row to the top channel in the
  shorter blocks, 171 of them. Against the line's decoupling to vdd that
  capacitance left 0.47 % of the ripple on every source's gate, flat from
  200 kHz up. Moving it to vdd raised the figure from 52 to 66 dB at
  2 MHz and from 32.9 to 35.5 dB at the edge.
- What remained at the edge rose with frequency: the cascodes' drain
  junctions to the well and x's wiring to vdd put the ripple on x through
  capacitance. A capacitance from the slices' middle node pm_b to ground
  opposes it, because pm_b follows vdd through the cascodes (95 % at
  20 MHz) and the current into that capacitance is drawn through the
  cascode from x. An ideal capacitance on every block's pm_b gave 37.4,
  39.2, 41.1, 43.1 and 43.9 dB for 20, 40, 60, 80 and 120 fF, and 40.1,
  36.5 and 33.3 dB for 160, 200 and 250 fF.

Cause and fix
-------------

Cause: the gate straps of the sources ran over the substrate, and the
cascodes' drain junctions to the well were left unbalanced. Neither is in
the schematic with its estimated wire loads.

Fix, in scripts/draw_layout.py and scripts/draw_cells.py:

- The well of each block's source row reaches up to the top channel, and a
  well strip lies under the top channel across the blocks, so the straps
  and bias tracks couple to vdd. vbps now has 10 fF to vss.
- Each source array has a gate capacitor MCC from pm_b to ground, W =
  2.5 nsrc um, L = 2.5 um (about 110 fF at nsrc = 2), in the row under the
  sources. At 2 MHz pm_b is held at vdd and the capacitor only loads the
  supply.

Run: ``signoff sim signoff/hagladder.toml psr --corner tt,ss_hot,ss_cold,ff_cold
--samples 0`` on the extracted core after the fix: 43.8 dB at tt, 42.1 at
ss_cold, 42.2 at ff_cold and 48.1 at ss_hot, 20 MHz; 38.8, 38.8, 36.2 and
35.7 dB at 2 MHz. Adding 20 fF more on every pm_b lowered tt, 20 MHz to
41.7 dB, so the capacitor sits at or just above the best value. At 2 MHz
the sources' gate lines already track within 0.3 %, and a cascode on the
cascode-line generator changed nothing (35.7 dB at ss_hot), so the 2 MHz
figure is set elsewhere and the 45 dB stretch rows stay missed there.
