.. ==============================================================================
.. model_divided_ratios.rst   first model off by 2.8 to 3.5% in edge
.. ==============================================================================

The model's first cut missed the transistors' edge
==================================================

The first model bench took each block's gm, node capacitance and output
conductance from the extracted core and the divided ratios from the unit
counts of the synthesis table. At tt it gave an edge 2.8% below the
transistors' at 2 MHz and 3.5% below at 20 MHz, with 60.6 dB of rejection
against the transistors' 48.7 dB (runs of ``python3 -m hagladder.model_bench``
on the extracted core of ``signoff sim signoff/hagladder.toml model``).

Cause
-----

The node admittance matrices of the same runs showed three things that the
model left out.

- The drawn fans divide below their unit counts: 16 to 25% low at the 2 MHz
  setting and 9 to 14% low at 20 MHz (S1 to S3 gave 0.0249 against 1/30, S3
  to S5 0.130 against 8/53, S5 to S3 0.0714 against 1/11, tt, 2 MHz). The
  transistors' rejection is lower than the ideal graph's for the same reason.
- Every copy lags its node: about 85 ps for the integrators' copies, 15 to
  21 ps for the splitters' plain copies and 130 to 250 ps for their divided
  copies, read from the part of each link's transadmittance that the reverse
  entry does not hold. At 20 MHz the integrators' lag is 0.6 degrees at the
  edge, as large as the loop phase budget of the lossless loops.
- Neighbouring nodes couple by 20 to 120 fF (copy gate to drain, and the
  wiring), which the node capacitance alone does not carry.

A Python solve of the eight-node network showed that the divided ratios move
the gain at the edge by 0.6 dB and the couplings by 0.25 dB at 2 MHz.

Fix
---

The model bench now measures the divided ratios, the lag of each block's
plain and divided copies, and the coupling capacitance of every node pair,
and the model carries them (BLOCK_tau, s*_tauk, cc_A_B in model/core.sp).
At tt the edge difference fell to 0.10% at 2 MHz and 0.07% at 20 MHz, with
the ripple within 0.02 dB of the transistors'.

The fans' shortfall was then traced and removed (doc/failures/fan_rest_drain.rst).
With the rest fingers held at the nodes' voltage, the schematic's fan
currents divide within 1.4% of their finger counts at tt and ss_cold, but
the model bench still reads the extracted divided ratios 4.2 to 5.0% low at
the 2 MHz setting and 1.2 to 2.4% low at 20 MHz (tt). These small-signal
ratios are not yet within 2%, so the model keeps the measured ratios. At tt
it then gave an edge difference of 0.04% at 2 MHz and 0.22% at 20 MHz, with
the model's ripple at 0.64 dB against the transistors' 0.61 dB at 2 MHz
(``signoff sim signoff/hagladder.toml model --corner tt``).
