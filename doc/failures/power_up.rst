.. ==============================================================================
.. power_up.rst   power-up time of the decoupled bias lines
.. ==============================================================================

Power-up time of the decoupled bias lines
=========================================

After the bias lines took 100 pF of decoupling each, the step bench gave a
residual of 11.7 to 21.8% at 20 MHz and 17.8% at tt, 2 MHz, and the function
bench fell to 49 dB at 20 MHz (``signoff sim signoff/hagladder.toml step``,
schematic). The output still drifted by 10% when the step came. vbp starts at
vdd, because its decap is referred to vdd, and the DAC's 33 uA must slew
200 pF through the pass gate before any source conducts. The pass gate, then
sized for a 240 kHz corner with 34 pF, had about 25 kOhm, so the tail took
over 20 us.

The pass gate went back to 2 x 0.15 um and 4 x 0.15 um devices, which with
200 pF still give a corner near 300 kHz, and the 2 MHz setting settled. The
20 MHz setting still needs about 10 us from power-up, so the step and
function benches now wait 100 edge periods and 15 us after power-up.

The longer record then exposed a fault in the step measurement: the final
level was averaged over the last tenth of the whole record, which straddled
the step once the step came at 90% of it. It is now averaged over the last
tenth after the step, with a test of a late step.
