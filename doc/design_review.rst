.. ==============================================================================
.. design_review.rst   review findings of the hagladder plan and their cover
.. ==============================================================================

==========================
hagladder design review
==========================

1. Scope
========

The plan of hagladder was reviewed before design work by reviewers who had
no part in it and who worked concrete cases through the signal-flow graph by
hand. A second reading of the plan and the specification added one case on
the corner budgets. The plan was then fixed, and no limit of the
specification was eased. Each finding below names the run that covers it.
Figures come from the schematic with estimated wire loads, run with
``signoff sim signoff/hagladder.toml BENCH --corner tt``, unless a row says
otherwise. Corners other than tt, the mismatch of every row but rejection,
the model and the layout are not built or run yet, and a finding whose
cover lies there says so.

2. Findings
===========

The table gives each finding with its failing case, its severity, the fix
taken and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Splitter poles at 20 times the edge with no loss give 1.92 dB of
       ripple, because a lag in a loop acts as negative loss. A gate switch
       of 0.2 ns on nine units adds 3.8 to 7 dB.
     - blocking
     - Loss ratio N chosen last against the measured splitter lag. Range
       units are switched at their sources, so every gate stays on its
       node.
     - ac bench, ripple_db at both settings (0.70 dB at 2 MHz, 0.50 dB at
       20 MHz, tt). Other corners come with the corner work. The blocks
       bench for the splitter poles is not built yet.
   * - R2
     - Signs without current directions. Built as plain sinks into diode
       nodes every k term flips, and rejection falls to 26.4 dB.
     - blocking
     - S1, INT3, INT4 and S5 hold inverted states, every internal link is a
       plain NMOS sink, dividers sink with the rest drawn from vdd, and one
       PMOS mirror sources the output.
     - tests/test_synth.py rebuilds the response from the signed table and
       shows the flipped-k case at 26.4 dB. ac bench rej_db at tt: 47.5 dB
       (2 MHz) and 52.3 dB (20 MHz).
   * - R3
     - Second harmonics of five square-law nodes in phase reach 3.8% at a
       third of the edge.
     - blocking
     - The sign assignment of R2 alternates their polarity.
     - thd bench, thd_pct at both settings. The model sweep comes with the
       model.
   * - R4
     - At ss_hot the trim doubles I_B, so a 2.1 V stack meets a 1.62 V
       supply and sources fall into triode.
     - blocking
     - lvt NMOS at about 0.2 V overdrive, lvt PMOS sources at 0.25 V with a
       narrow cascode, and every bench prints headroom_v, the smallest
       saturation margin of the core's sources.
     - headroom_v of every bench. At tt it is 0.04 V at both settings, and
       some mismatch samples fall to 0.007 V, so the margin is not yet
       shown at ss_hot and ss_cold.
   * - R5
     - Flicker noise left out. With 1 um NMOS the 2 MHz dynamic range was
       estimated at 32 dB.
     - blocking
     - Noise taken from the kit's models in .noise, output read as the
       current into the load. Integrator devices are 1.5 um long.
     - noise bench, dr_db at both settings. At tt the channel noise of the
       short splitter devices and the output stage dominates, and both
       settings stand near 37 dB (listed in signoff/pending).
   * - R6
     - A 1:N loss diode for Q of 100 needs W/L of 0.013 and 0.77 pF of gate
       on a 5 pF node.
     - major
     - The loss is the integrator's own copy, divided by a common-gate fan
       (one unit of nloss back into the node).
     - ripple rows. The blocks bench printing each Q is not built yet.
   * - R7
     - Two plain drains on a lossless node with gm ro of 50 to 120 pull Q to
       22 to 57, varying with corner.
     - major
     - Drain conductance is counted in the choice of nloss. Output
       cascodes onto lossless nodes are not used in this cut, because they
       part the copy's drain voltage from its diode's.
     - ripple rows over corners, to come. The blocks bench is not built
       yet.
   * - R8
     - The trim step at code 0 was 3.1%, and a plain successive
       approximation ends a step off.
     - major
     - I_B goes as 12 + code, and the search ends on the nearer of two
       neighbouring codes.
     - every bench prints code. edge_err_pct at tt is 0.73% (2 MHz) and
       -0.15% (20 MHz). ff_cold and ss_hot come with the corner work.
   * - R9
     - The model row could not fail if the model trimmed itself, and the
       loss fault moved the edge by 0.23%.
     - major
     - The model will run at the transistors' code, and the loss fault is
       sized to fail ripple.
     - not built yet: model bench and the planted loss fault.
   * - R10
     - k = 0.1521 as 1:(n-1) is 1/7, 6% low.
     - minor
     - m:(n-m) from one shared copy, 3, 3, 8 and 8 of 53 units in S3.
     - tests/test_synth.py checks every ratio within 2%. ac bench rej_db
       over 30 mismatch samples at tt: 43.9 dB (2 MHz) and 49.0 dB
       (20 MHz) worst.
   * - R11
     - A model with gm, output conductance and capacitance alone misses the
       2.4 to 4.5% shift of the -3 dB point from splitter poles.
     - minor
     - The model takes each splitter node's capacitance too.
     - not built yet: model bench.
   * - C1
     - Noise and supply coupling were budgeted at the nominal 80 uA. With
       ss_hot at twice typical, ff_cold trims to 32 to 49 uA, so full scale
       (I_B/4) falls and both rows lose 3 to 6 dB there.
     - blocking
     - Every bench takes full scale as a quarter of the trimmed I_B, read
       from the simulated output bias at the trimmed code (ib_ua). The
       budgets are not yet re-derived at the lowest trimmed I_B.
     - noise and psr benches at ff_cold, to come with the corner work
       (listed in signoff/pending).
   * - C2
     - The plan gives 0.45 dB of ripple at most for splitter poles from 17
       to 23 times the edge with Q 25. The signed graph gives 0.461 dB at
       17 times (0.451 dB with the integer N of 20, 11 and 22).
     - minor
     - None needed in the circuit, because N is chosen against the
       simulated lag. A Q of 24.3 keeps the whole range under 0.45 dB.
     - tests/test_synth.py keeps the case as an expected failure.
