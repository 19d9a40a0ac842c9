.. ==============================================================================
.. bias_dac.rst   vbnc replica that scaled with the code
.. ==============================================================================

vbnc replica that scaled with the code
======================================

The first vbnc generators stacked a fan replica diode on a copy replica held
in triode, either with its gate on vbnc or on the node replica with the copy
two to four units wide. Either way the divider's common source moved with the
square root of the current or faster, while the room between the copy's and
the fan's saturation limits hardly moves over the 6:1 current range of the
code. Scratch runs of one divider, with ideal current sources in place of the
slices, put the common source at 0.34 V at tt and code 20 with a regular-Vt
fan replica (0.6 x 1 um, copy two units wide), and the fan margin then fell
to 8 mV at ss_hot and code 63. Sized for the fan margin, the common source at
tt fell below 0.30 V.

The fan replica is now a thick-oxide diode (nfet_g5v0d10v5, 4 x 1 um). Its
threshold stands about 0.25 V above the lvt fan's at every corner, which
gives the fixed part of the offset, and the copy replica in triode adds the
part that grows with the current. The bias_dac bench (schematic, all four
corners) gives 0.368 V at tt and code 20, a copy margin of at least 0.10 V
and a fan margin of at least 0.14 V over every code and corner.
