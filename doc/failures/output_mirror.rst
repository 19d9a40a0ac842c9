.. ==============================================================================
.. output_mirror.rst   output mirror without a cascode
.. ==============================================================================

Output mirror without a cascode
===============================

The first output mirror was a plain pair of pfet_01v8_lvt devices, 40 x 0.5
um. Its diode sat at 0.60 V below vdd and its output, on the load diode, at
about 1.05 V below vdd. The short lvt device changes its current by about
40% per volt, so the output carried 98.8 uA for 80 uA in the diode (AC
scratch run at tt, 20 MHz setting). The same drain conductance lets 10 mV of
supply ripple move the output by about 0.33 uA, which is 29.7 dB below full
scale and misses the specification's 34 dB.

A cascode on vbpc now sits under the output device. Its source lands near
the diode's drain voltage, so the pair matches (81.3 uA out), and supply
ripple meets a cascode. The psr bench gives 35.6 dB at tt, 20 MHz setting,
with the cascode in place.
