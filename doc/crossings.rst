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
run covers. The shortest bench of each block was run at each crossing with
``signoff sim crossings/hagladder_crossings.toml BENCH --corner CORNER
--samples 0`` on 2026-12-23 between 13:14 and 14:06 UTC: ac for the core
(extracted) with the bias and DAC that trim it, bias_dac for the bias and
tuning DAC (schematics), and function for the whole filter from power-up.

Results
=======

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
