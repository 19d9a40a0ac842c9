.. ==============================================================================
.. crossing_ripple.rst   ripple at the hot, low-supply crossings
.. ==============================================================================

Ripple at the hot, low-supply crossings
=======================================

``make crossings`` on the design with the width trim gave ripple above the
1 dB limit at two crossings, on the extracted core with its drawn DAC.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12

   * - Crossing
     - Setting
     - Level, code
     - Ripple
   * - ss_passives_low
     - 2 MHz
     - 2, 16
     - 1.271 dB
   * - ss_passives_low
     - 20 MHz
     - 2, 14
     - 1.028 dB
   * - ff_hot_low
     - 20 MHz
     - 2, 11
     - 1.019 dB

Cause
-----

The response peaks, 1.2 dB at 0.95 of the edge at ss_passives_low,
2 MHz, so the lossless integrators carry too little loss there, while at
ss_cold, 2 MHz the same design droops by 0.83 dB at the edge. The model
bench at ss_passives_low, 2 MHz gave the integrators' own output
conductance at 3.1% of their gm, against 3.8% at tt, with the MIM units
at 180 fF against 206 fF, and its model reproduced the peak (1.38 dB). At
85 C and 1.62 V the loss that the wiring and the copies' drains add falls,
and with low MIM the fixed parasitic capacitance takes a larger share of
each node.

Attempts
--------

Each run was ``signoff sim CONFIG ac --corner C --samples 0`` on the
extracted core.

- Loss fans of 1 in 6 instead of 1 in 7, both settings: ss_passives_low
  gave 1.010 dB at 2 MHz and 0.699 dB at 20 MHz, but ss_cold, 2 MHz rose to
  0.979 dB and its rejection fell to 49.7 dB, under the 50 dB stretch row.
  At 2 MHz the peak at the hot crossing and the droop at ss_cold move in
  opposite directions with the loss, so no loss count holds both under
  1 dB with margin.
- The loss copy's range units, which conduct at 20 MHz only, widened from
  1.75 to 2.05 um, the same 20 MHz loss as fans of 1 in 6 with the 2 MHz
  setting left as it was. At 20 MHz the ripple was 0.44 to 0.64 dB at the
  four locked corners and 0.43 to 0.72 dB at the four crossings, with 51.7
  to 55.2 dB of rejection, and dynamic range at 20 MHz 41.04 dB at tt and
  41.3 to 42.4 dB at the other corners.

Result
------

The second attempt is taken in, so the 20 MHz misses are mended. The
2 MHz ripple at ss_passives_low stays at 1.271 dB and is listed in
signoff/pending. Closing it needs a loss that follows temperature and the
MIM corner, or less fixed parasitic capacitance on the integrator nodes.

The off units' sources were the fixed capacitance: pulled to vdd instead of
held on the nodes, they leave ss_passives_low with 0.45 dB at 2 MHz, and the
loss copy's range units went back to 1.75 um
(doc/failures/off_unit_holds.rst).
