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
against the lines' capacitance to ground near the edge.

Supply rejection after the source wells
---------------------------------------

With the source wells under the gate straps, vbps has about 10 fF of
wiring to vss, yet the switched decoupling still cost 6.3 dB at tt, 20 MHz
(37.5 dB against 43.8 dB with the decaps wired to their lines) and 6.5 dB
at ss_cold (35.7 dB). Runs of the psr bench at tt, 20 MHz on copies of the
bias netlist split the loss.

============================================  ========
Bias netlist                                  psr, dB
============================================  ========
switches as drawn                             37.5
vbp and vbps switches shorted, left in place  41.8
vbp and vbps switches removed                 44.1
============================================  ========

The cascode lines' switches made no difference. About half of the loss was
the switches' own capacitance to vss on the lines, mostly the PMOS gates
held at vss, and half their resistance in series with each decap, which
the current into the line from the pass gate and the core works against.

Attempt 3: switches on the vdd side
-----------------------------------

Each decap's channel was tied to vdd through a PMOS switch whose source
sits at vdd, with the decap's gate on its line. Supply rejection at tt,
20 MHz was 44.1 dB, as with no switches. With fast high the lines settled
in 4.5 us at ss_cold, 20 MHz, because a floating channel keeps about a
third of the oxide capacitance to its well through the depletion layer,
so the line still saw some 50 pF per decap. The attempt was dropped.

Attempt 4: switch gates that follow vdd
---------------------------------------

The switches stay between line and decap, and three changes remove their
cost.

- fastd, the PMOS switches' gate line, is pulled to vss while fast is low
  only by a weak sink from vn, some 80 kOhm at tt. Above a few hundred kHz
  it follows the switches' channels and with them vdd, so the PMOS gates
  add no capacitance to vss on the lines. A 1 MOhm resistor in that place
  raised tt, 20 MHz from 37.5 to 39.5 dB.
- The PMOS switches are then free to be wide. They are lvt, 600 um at
  0.35 um, because at ss_hot vbp sits at 0.81 V and the body effect lifts a
  standard PMOS's threshold to 0.88 V. 600 um gave 46.2 dB at ss_hot,
  20 MHz against 41.7 dB for 300 um of standard PMOS, and 1200 um 46.5 dB.
- The NMOS switches are lvt and 50 um. They carry the switch at ss_cold,
  20 MHz, where vbp sits at 0.64 V. Beside 300 um of standard PMOS, 25, 50
  and 75 um gave 39.8, 41.5 and 41.4 dB at ss_cold, and 50 and 100 um gave
  43.8 and 43.3 dB at tt, because their junctions load the lines to vss.

When fast falls, the sink pulls fastd below 0.1 V in 1.5 us (tt), and the
lines then settle on their decaps as at power-up. With fastd held hard at
vss instead, tt gave 35.3 dB at 2 MHz and 32.0 dB at 20 MHz, so the gain at
2 MHz in the table below also comes with the following gate line. Its path
was not traced.

Result
------

The runs below were made on the extracted core with the bias as a
schematic, at every corner and both settings.

Supply rejection with fast low, ``signoff sim signoff/hagladder.toml psr
--corner C --samples 0``, against the filter with its decaps wired to the
lines:

=========  ================  ================  =================  =================
Corner     2 MHz, dB         2 MHz, before     20 MHz, dB         20 MHz, before
=========  ================  ================  =================  =================
tt         43.3              38.8              43.5               43.8
ss_cold    39.2              38.8              41.5               42.1
ff_cold    39.9              36.2              41.7               42.2
ss_hot     37.4              35.7              46.4               48.1
=========  ================  ================  =================  =================

Settling with fast high, ``signoff sim signoff/hagladder.toml code_step
--corner C --samples 0 --at fe_mhz=2,20``, the slowest line within 1% of
its step and the output bias within 1% of its value:

=========  =============  ==============  ==============  ===============
Corner     lines, 2 MHz   lines, 20 MHz   output, 2 MHz   output, 20 MHz
=========  =============  ==============  ==============  ===============
tt         0.88 us        1.17 us         2.33 us         0.82 us
ss_cold    0.60 us        1.01 us         1.98 us         0.70 us
ff_cold    0.65 us        0.97 us         1.70 us         0.68 us
ss_hot     1.15 us        1.52 us         3.02 us         1.08 us
=========  =============  ==============  ==============  ===============

Every line settles within 1% in 2 us, the slowest being vbnc at ss_hot,
20 MHz. At 2 MHz the output bias takes up to 3.02 us, because the filter's
own response to the step at its 2 MHz edge sets that time after the lines
have settled.

The worst supply rejection at 20 MHz is 0.6 dB below the filter with fixed
decoupling (41.5 dB against 42.1 dB, ss_cold), and ss_hot loses 1.7 dB of
its margin. At 2 MHz every corner gains. Dynamic range at tt and ss_hot and
ripple and rejection at tt and ss_cold are unchanged to within 0.05 dB.
The code-step bench (``make code-step``) prints the settling times at each
run.

With the supply-ripple capacitor on pm_a and the wider loss range units of
the core, ``signoff sim signoff/hagladder.toml psr --corner
tt,ss_hot,ss_cold,ff_cold --samples 0`` with fast low gave 48.0, 50.3,
43.0 and 43.5 dB at 2 MHz and 44.5, 47.4, 43.2 and 43.3 dB at 20 MHz.
