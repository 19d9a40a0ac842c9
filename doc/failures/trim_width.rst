.. ==============================================================================
.. trim_width.rst   width levels of the trim at the corners
.. ==============================================================================

Width levels of the trim at the corners
=======================================

The first cut of the width trim built each NMOS device from parts of 0.375
and 0.625 of a unit, with the loss copy's parts scaled from its own unit,
so its smallest part was 0.42 um wide. At tt, 2 MHz on the extracted core
the ripple rose from 0.50 to 0.95 dB. A DC run of single devices showed the
cause: at 0.42 um the narrow-width effect makes the loss part draw 0.41 to
0.46 of the integrator part at tt instead of 0.385, and 0.47 to 0.54 at
ff_cold, so the lossless integrators lose Q. The extra off units of the
20 MHz groups also lowered the splitter poles (320 fF on S1's node against
273 fF), and tt, 20 MHz gave 0.90 dB of ripple against 0.42 dB.

The integrator parts are now 0.4 and 0.6 of a unit with loss parts of 0.42
and 0.7 um at the same length, and the splitters keep nine range units at
every level, because a splitter's width sets only its pole and noise. A
longer loss part (1.75 um) matched better but broke the unit row's n+
implant spacing in the drawn core. With these changes tt gives 0.54 dB at
2 MHz and ss_hot 0.53 dB at 2 MHz and 0.44 dB at 20 MHz on the extracted
core.

Two cases remain open. At ff_cold, 2 MHz, the search takes level 0, where
the 0.42 um loss part is the only loss device, and the ripple is 1.005 dB
against 1 dB. The fix is a loss part whose ratio holds over corners, at a
width clear of the narrow-width bins. At ss_cold the PMOS source headroom is
0.094 to 0.096 V at every width level, because the node voltage there is
set by the cold threshold more than by the current, so widening does not
reach 0.1 V. Widening for that headroom first ran ss_cold to level 3 and
codes 1 and 3. The search now keeps the last level that held the code
window when a wider one would leave it, which gives level 2 with codes 11
and 8. Keeping level 1 instead gave 42.06 dB of dynamic range at 2 MHz but
1.03 dB of ripple, so level 2 stays. The headroom row waits on PMOS sources
or a cascode bias with less vdsat at ss_cold.
