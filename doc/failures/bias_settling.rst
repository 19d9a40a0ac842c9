.. ==============================================================================
.. bias_settling.rst   bias settling after a code step
.. ==============================================================================

Bias settling after a code step
===============================

After a code step from 32 to 16 at tt, 20 MHz, the output bias settled
within 1% in 11.3 us and vbp in 13.4 us, against 2 us for a calibration
decision (``signoff sim signoff/hagladder.toml code_step --corner tt
--samples 0 --at fe_mhz=20``, core extracted). The master's gm drove
400 pF of decoupling on vbp and vbps through the pass gate from itune, a
time constant of about 3.2 us. Every run below used the same command at
its corner and setting.

Attempt 1: decoupling parted from the lines
-------------------------------------------

Each decap was put behind a transmission gate that the new input fast
opens, so the lines see only the core's gates. At tt, 20 MHz the worst line
then settled in 1.27 us, but at ss_cold, 20 MHz it took 2.92 us and at
ss_hot 2.00 us. At 1.62 V and low temperature the pass gates from itune to
vbp and from vbp to vbps sit near threshold, and their resistance adds to
the master's 1/gm on about 35 pF of gates.

Attempt 2: pass gates bypassed
------------------------------

While fast is high, a transmission gate of about five times the pass
gate's width now bypasses each of the two pass gates, the one to vbps only
at range high. ss_cold, 20 MHz fell to 1.09 us. Parting vbnc's 3.2 pF as
well made ss_hot, 2 MHz worse (2.21 us against 1.56 us), because the core's
own transient at the 2 MHz edge reaches vbnc through the fans' gates and
the capacitor divides it down. vbnc keeps its capacitor.

Supply rejection with fast low
------------------------------

With fast low the switches' resistance sits in series with every decap.
``signoff sim signoff/hagladder.toml psr --corner tt --samples 0`` gave
34.4 dB at 2 MHz and 28.8 dB at 20 MHz, and ss_cold gave 35.2 dB and
26.1 dB. The same tt, 20 MHz deck with each
decap switch shorted gave 36.5 dB, so the loss is the switches' resistance
against the lines' capacitance to ground near the edge. It is not yet fixed.

Result
------

With fast high every line settled within 1% in 1.55 us or less at every
corner and both settings, the worst being vbnc at ss_hot, 2 MHz. The output
bias settled in 0.42 to 0.85 us at 20 MHz, and in 2.35 to 4.07 us at 2 MHz,
where the filter's own response to the step at its 2 MHz edge sets the
time. Supply rejection at 20 MHz with fast low fell below its 34 dB limit,
so the switched decoupling was not taken into the filter, which keeps its
fixed decoupling and settles in about 13 us. The next attempt keeps every
decap on its line and raises the master's gm while fast is high (a scaled
second output of the DAC into more master slices), or refers the switches'
gates to vdd so that they can be made wide enough to leave supply
rejection as it was. The code-step bench (``make code-step``) prints the
settling time at each run.
