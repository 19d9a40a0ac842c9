.. ==============================================================================
.. ripple_extracted.rst   passband ripple rose on the extracted core
.. ==============================================================================

Passband ripple rose on the extracted core
==========================================

With the extracted core in ``signoff/hagladder.toml``, the ac bench first
gave 1.00 and 1.01 dB of ripple at tt (2 and 20 MHz) and 1.44 and 1.40 dB at
ff_cold, against 0.60 and 0.41 dB at tt and 0.45 and 0.62 dB at ff_cold on
the schematic core without wire loads. Edge and rejection held at every
corner.

The splitter nodes cause it. Extraction first put 165 to 180 fF of wiring
on s1, s3 and s5 and 110 fF on iout, against 30 to 40 fF of estimated wire
load, while ``make blocks`` gives 115 to 167 fF of device capacitance on
the same nodes, so the splitter poles fall from 33 to 49 times the edge to
roughly half of that. Adding 170 to 180 fF to the splitter nodes of the schematic
core alone gave 0.71 and 1.31 dB at tt, while the extracted main-node wiring
alone gave 0.66 and 0.33 dB. About a third of the splitter wiring is inside
the devices' own layout (each cascode's drain beside its source over 8 um,
each copy's gate beside its drain), a quarter goes to vss, and the rest is
shared among tracks, straps and trunks.

The splitter blocks now sit side by side in the middle of the core, the
node channel keeps its tracks 1.5 um apart, and the metal3 trunks of a block
run 2 um apart with the node trunks spread among the others. The splitter
wiring fell from about 270 fF to 150 to 165 fF, and the ripple to 0.93 and
0.95 dB at tt, 0.78 and 0.71 dB at ss_hot and 0.49 and 0.85 dB at ss_cold.
At ff_cold it was still 1.35 and 1.33 dB.

The loss ratios were then chosen against the extracted core. With the width
setting and the longer splitter units in place, ``signoff sim
signoff/hagladder.toml ac`` on the extracted core gave a worst ripple of
1.90 dB (ff_cold, 20 MHz) with nine loss fan units, 1.54 dB with seven,
1.31 dB with six and 0.99 dB with five, while four units pushed the 2 MHz
setting to 1.29 dB at ss_hot. The 20 MHz setting lags more than the 2 MHz
setting, whose off units carry no channel charge, so one ratio cannot serve
both. The loss copy's nine range units are now 1.25 times as wide as its
always-on half units, which gives the 20 MHz setting 1.23 times the loss of
the 2 MHz setting, with five fan units. The same run then gave at most
0.90 dB (ss_hot, 2 MHz) and 0.60 dB (ff_cold, 20 MHz).
