.. ==============================================================================
.. crossings.rst   the blocks at the crossings of the specification's ranges
.. ==============================================================================

========================
hagladder at crossings
========================

The locked corners put passives high with slow transistors and low with fast
ones, and run fast transistors only at high supply and cold. The crossings
below were run once, outside CI, with ``crossings/hagladder_crossings.toml``,
which includes the filter's own configuration and adds four corners.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 12 14

   * - Corner
     - Process
     - vdd
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_passives_high
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ss_passives_low
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ss_cold_high
     - ss
     - 1.98 V
     - -40 C
     - high

Slow and cold at 1.62 V is the locked ss_cold corner, which every sign-off
run covers. ``make crossings`` runs every bench of the specification (ac,
noise, psr, thd, function) and bias_dac at each crossing, one run folder a
bench, and logs each run's exit status, because a missed row ends a run
with a non-zero status. The shortest bench of each block was run at each crossing with
``signoff sim crossings/hagladder_crossings.toml BENCH --corner CORNER
--samples 0`` on 2026-12-23 between 13:14 and 14:06 UTC: ac for the core
(extracted) with the bias and DAC that trim it, bias_dac for the bias and
tuning DAC (schematics), and function for the whole filter from power-up.

This design
===========

The design with the supply-ripple capacitor on pm_a, the loss copy's
2.05 um range units and the bias lines' fast switches ran at the crossings
on 2026-12-24 between 03:38 and 04:33 UTC, each bench through ``signoff sim
crossings/hagladder_crossings.toml BENCH --corner ff_hot_low,ff_passives_high,ss_passives_low,ss_cold_high
--samples 0``, on the extracted core and DAC. function ran first, partly
before the bias's fast switches were merged. The ac, noise and psr runs
were made beside a whole CI run, which ran out of memory, and the kernel
ended some of them: ac at ff_hot_low, 20 MHz, ss_passives_low, 2 MHz and
ff_passives_high, 2 MHz, and psr at 2 MHz at ff_hot_low, ss_passives_low
and ss_cold_high gave no figure, and thd was not run on this design. Those
figures come from the first ``make crossings`` run below, on this core
before the pm_a capacitor and the loss copy's wider range units.

.. list-table::
   :header-rows: 1
   :widths: 20 8 10 10 12 12 12

   * - Corner
     - Setting
     - Level, code
     - Ripple
     - Dynamic range
     - Supply rejection
     - Selectivity
   * - ff_hot_low
     - 2 MHz
     - 2, 11
     - 0.90 dB
     - 39.60 dB
     - (34.5 dB)
     - 62.7 dB
   * - ff_hot_low
     - 20 MHz
     - 2, 12
     - (1.02 dB)
     - 40.62 dB
     - 46.9 dB
     - 59.0 dB
   * - ff_passives_high
     - 2 MHz
     - 1, 27
     - (0.51 dB)
     - 41.91 dB
     - 42.0 dB
     - 61.9 dB
   * - ff_passives_high
     - 20 MHz
     - 1, 16
     - 0.54 dB
     - 42.30 dB
     - 43.2 dB
     - 61.6 dB
   * - ss_passives_low
     - 2 MHz
     - 2, 16
     - (1.27 dB)
     - 40.38 dB
     - (34.3 dB)
     - 65.6 dB
   * - ss_passives_low
     - 20 MHz
     - 2, 15
     - 0.71 dB
     - 41.18 dB
     - 48.0 dB
     - 58.1 dB
   * - ss_cold_high
     - 2 MHz
     - 1, 33
     - 0.72 dB
     - 42.23 dB
     - (37.9 dB)
     - 62.5 dB
   * - ss_cold_high
     - 20 MHz
     - 2, 9
     - 0.43 dB
     - 41.18 dB
     - 41.7 dB
     - 60.8 dB

Figures in brackets come from the first run. Rejection was 53.1 to 54.5 dB
wherever ac ran, and THD in the first run 0.51 to 0.65%. Two rows miss:
dynamic range at ff_hot_low, 2 MHz (39.60 dB), where the search leaves the
narrow levels for headroom as at ss_hot, and ripple at ss_passives_low,
2 MHz (1.27 dB in the first run, a setting that the later changes leave as
it was). Both stand in signoff/pending. The 20 MHz ripple at the same two
crossings was 1.02 and 1.03 dB in the first run, and the loss copy's wider
range units mend it (doc/failures/crossing_ripple.rst): 0.71 dB at
ss_passives_low in the table, and 0.72 dB at ff_hot_low in a run of the
same core before the bias switches.

Width trim
==========

The design with the width trim, the fans' rest nodes and the drawn DAC was
run at the crossings with ``make crossings`` on 2026-12-23 from 22:21 UTC.
The first version of the target stopped each bench at its first missed row,
so only ff_hot_low ran, with ac and noise. The table gives its figures at
both settings.

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 8 10 10 10 12

   * - Corner
     - Setting
     - Code
     - Width
     - Edge
     - Ripple
     - Rejection
     - Dynamic range
   * - ff_hot_low
     - 2 MHz
     - 10
     - 2
     - -0.52%
     - 0.89 dB
     - 54.6 dB
     - 39.4 dB
   * - ff_hot_low
     - 20 MHz
     - 11
     - 2
     - 0.41%
     - 1.0006 dB
     - 56.2 dB
     - 40.5 dB

Two rows miss at ff_hot_low, and both stand in signoff/pending. At 2 MHz the
search leaves the narrow levels, whose code 48 cannot reach the edge at
high temperature and low supply, and lands on level 2 at code 10, where the
dynamic range is 39.4 dB. At 20 MHz the ripple is 1.0006 dB. psr, thd,
function and bias_dac were not run at any crossing, and the other three
crossings were not run, on this design.

Earlier design
==============

The design before the width trim ran ac, bias_dac and function at every
crossing, as the paragraph above the first table says.

The table gives each crossing's figures at both settings, against the
specification's limits (edge within 3%, ripple at most 1 dB, rejection and
two-tone selectivity at least 40 dB).

.. list-table::
   :header-rows: 1
   :widths: 20 8 8 8 10 10 10 10 12

   * - Corner
     - Setting
     - Code
     - wide
     - Edge
     - Ripple
     - Rejection
     - Selectivity
     - headroom_v
   * - ff_hot_low
     - 2 MHz
     - 20
     - 1
     - 0.37%
     - 0.41 dB
     - 48.7 dB
     - 72.0 dB
     - 0.147 V
   * - ff_hot_low
     - 20 MHz
     - 21
     - 1
     - 0.55%
     - 0.43 dB
     - 51.7 dB
     - 66.6 dB
     - 0.143 V
   * - ff_passives_high
     - 2 MHz
     - 16
     - 1
     - -0.55%
     - 0.39 dB
     - 47.6 dB
     - 72.8 dB
     - 0.146 V
   * - ff_passives_high
     - 20 MHz
     - 17
     - 1
     - 0.46%
     - 0.43 dB
     - 50.0 dB
     - 68.7 dB
     - 0.143 V
   * - ss_passives_low
     - 2 MHz
     - 25
     - 1
     - 0.41%
     - 0.72 dB
     - 50.1 dB
     - 72.2 dB
     - 0.121 V
   * - ss_passives_low
     - 20 MHz
     - 23
     - 1
     - -0.39%
     - 0.56 dB
     - 53.3 dB
     - 66.4 dB
     - 0.119 V
   * - ss_cold_high
     - 2 MHz
     - 19
     - 1
     - 0.26%
     - 0.55 dB
     - 48.1 dB
     - 72.2 dB
     - 0.119 V
   * - ss_cold_high
     - 20 MHz
     - 19
     - 1
     - 1.06%
     - 0.42 dB
     - 50.0 dB
     - 70.8 dB
     - 0.118 V

The bias and DAC held their figures at every crossing: the DAC's gain error
was 0.04 to 0.12%, its DNL at most 0.005 LSB and its INL at most 0.015 LSB,
and the bias master kept 0.12 to 0.15 V of margin on its main device and
0.45 to 0.66 V on its cascode.

Every block worked and every row held at every crossing, so no case was
added to the configuration. The fast crossings trim with wide high, because
low supply or high passives leave the code above 12, so the width setting
stays at the locked ff_cold corner. The stretch rejection of 50 dB is missed
at 2 MHz at three crossings (47.6 to 48.7 dB) and at 20 MHz at
ff_passives_high (49.97 dB), as it is at some of the locked
corners. Supply rejection, noise, THD and power were not run at the
crossings.
