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
``signoff run signoff/hagladder.toml`` at all four corners, or with
``make blocks`` at tt. The model and the planted circuit faults are not
built yet, and a finding whose cover lies there says so.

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
     - ac bench, ripple_db at both settings and every corner (0.65 dB at
       2 MHz and 0.56 dB at 20 MHz at tt, 0.81 dB worst at ff_cold). The
       blocks bench (``make blocks``) puts the splitter poles at 29 to 38
       times the edge at 20 MHz and 37 to 60 times at 2 MHz, because an off
       range unit loses its channel charge. The 2 MHz setting therefore
       carries less lag for the same loss, and one nloss does not serve both
       settings exactly.
   * - R2
     - Signs without current directions. Built as plain sinks into diode
       nodes every k term flips, and rejection falls to 26.4 dB.
     - blocking
     - S1, INT3, INT4 and S5 hold inverted states, every internal link is a
       plain NMOS sink, dividers sink with the rest drawn from vdd, and one
       PMOS mirror sources the output.
     - tests/test_synth.py rebuilds the response from the signed table and
       shows the flipped-k case at 26.4 dB. ac bench rej_db at tt: 47.8 dB
       (2 MHz) and 52.6 dB (20 MHz), 45.8 dB worst (ff_cold, 2 MHz).
   * - R3
     - Second harmonics of five square-law nodes in phase reach 3.8% at a
       third of the edge.
     - blocking
     - The sign assignment of R2 alternates their polarity.
     - thd bench, thd_pct at both settings and every corner: 0.69% and
       0.61% at tt, 0.82% worst (ff_cold, 2 MHz). The model sweep comes with
       the model.
   * - R4
     - At ss_hot the trim doubles I_B, so a 2.1 V stack meets a 1.62 V
       supply and sources fall into triode.
     - blocking
     - lvt NMOS at about 0.2 V overdrive, lvt PMOS sources at 0.25 V with a
       narrow cascode, and every bench prints headroom_v, the smallest
       saturation margin of the core's sources, read from a replica slice
       at each node's voltage (benches/fixture.sp).
     - headroom_v of every bench: 0.13 V at tt and 0.09 V at ss_cold, with
       every row but supply rejection and dynamic range met at ss_hot and
       ss_cold. The first bias set vbpc for a wider cascode than the cells
       use and left 0.04 V at tt, which the vbpc replica now matches.
   * - R5
     - Flicker noise left out. With 1 um NMOS the 2 MHz dynamic range was
       estimated at 32 dB.
     - blocking
     - Noise taken from the kit's models in .noise, output read as the
       current into the load. Integrator devices are 1.5 um long.
     - noise bench, dr_db at both settings and every corner: 38.7 dB and
       38.5 dB at tt, 35.9 dB worst (ff_cold, 20 MHz). Channel noise of the
       short splitter devices and of the output stage dominates, more than
       flicker (listed in signoff/pending).
   * - R6
     - A 1:N loss diode for Q of 100 needs W/L of 0.013 and 0.77 pF of gate
       on a 5 pF node.
     - major
     - The loss is the integrator's own copy, divided by a common-gate fan
       (one unit of nloss back into the node).
     - ripple rows, and the blocks bench, which gives Q of 28, 57 and 25
       for INT2, INT3 and INT4 at both settings (tt).
   * - R7
     - Two plain drains on a lossless node with gm ro of 50 to 120 pull Q to
       22 to 57, varying with corner.
     - major
     - Drain conductance is counted in the choice of nloss. Output
       cascodes onto lossless nodes are not used in this cut, because they
       part the copy's drain voltage from its diode's.
     - ripple rows at every corner, all met. The blocks bench Q at tt
       counts the drains on each node. The other corners of the blocks bench
       are not run yet.
   * - R8
     - The trim step at code 0 was 3.1%, and a plain successive
       approximation ends a step off.
     - major
     - I_B goes as 12 + code, and the search ends on the nearer of two
       neighbouring codes.
     - every bench prints code. edge_err_pct is 0.71% (2 MHz) and -0.12%
       (20 MHz) at tt and 1.29% worst (ff_cold, 2 MHz), met at every
       corner.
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
       over 30 mismatch samples at tt: 45.0 dB (2 MHz) and 49.3 dB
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
     - noise and psr benches at every corner. Dynamic range is lowest at
       ff_cold (35.9 dB at 20 MHz, I_B trimmed to 43 uA), as the case
       predicts. Listed in signoff/pending.
   * - C2
     - The plan gives 0.45 dB of ripple at most for splitter poles from 17
       to 23 times the edge with Q 25. The signed graph gives 0.461 dB at
       17 times (0.451 dB with the integer N of 20, 11 and 22).
     - minor
     - None needed in the circuit, because N is chosen against the
       simulated lag. A Q of 24.3 keeps the whole range under 0.45 dB.
     - tests/test_synth.py keeps the case as an expected failure.
