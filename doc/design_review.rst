.. ==============================================================================
.. design_review.rst   review findings of the hagladder plan and their cover
.. ==============================================================================

==========================
hagladder design review
==========================

1. Scope
========

The plan of hagladder was reviewed twice. The first round read the plan
before design work and worked concrete cases through the signal-flow graph
by hand (R1 to R11), and a second reading added two cases on the corner
budgets and the splitter poles (C1, C2). The second round reviewed the first
transistor cut after a whole run at four corners (D1 to D11). The plan was
fixed after each round, and no limit of the specification was eased. Each
finding below names the run that covers it.

Unless a row says otherwise, a figure comes from the whole sign-off run
``signoff run signoff/hagladder.toml`` on the present design, with the core
extracted from its layout and the bias and DAC as schematics with estimated
wire loads, at the four corners (tt, ss_hot, ss_cold, ff_cold) and both
settings. Block figures (poles, lags, divided ratios) come from the model
bench of the same configuration, which measures them on the extracted core
at the trimmed code.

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
     - ac bench, ripple_db at both settings and every corner: 0.50 dB
       (2 MHz) and 0.42 dB (20 MHz) at tt, 0.90 dB worst (ss_hot, 2 MHz).
       The loss fans were chosen against the extracted core, whose wiring
       puts the splitter poles at 10 to 12 times the edge (model bench,
       s*_pole_fe). The model bench also prints the lag of each block's
       copies (int*_tau_ps, about 85 ps for the integrators at tt).
   * - R2
     - Signs without current directions. Built as plain sinks into diode
       nodes every k term flips, and rejection falls to 26.4 dB.
     - blocking
     - S1, INT3, INT4 and S5 hold inverted states, every internal link is a
       plain NMOS sink, dividers sink with the rest drawn from vdd, and one
       PMOS mirror sources the output.
     - tests/test_synth.py rebuilds the response from the signed table and
       shows the flipped-k case at 26.4 dB. ac bench rej_db at tt: 48.7 dB
       (2 MHz) and 51.1 dB (20 MHz), 46.5 dB worst (ss_cold, 2 MHz).
   * - R3
     - Second harmonics of five square-law nodes in phase reach 3.8% at a
       third of the edge.
     - blocking
     - The sign assignment of R2 alternates their polarity.
     - thd bench, thd_pct at both settings and every corner: 0.61% and
       0.60% at tt, 0.62% worst (ss_cold, 20 MHz). The model's THD against
       amplitude and frequency is in doc/sweeps/thd_model.csv (make
       sweep-thd).
   * - R4
     - At ss_hot the trim doubles I_B, so a 2.1 V stack meets a 1.62 V
       supply and sources fall into triode.
     - blocking
     - lvt NMOS at about 0.2 V overdrive, lvt PMOS sources at 0.25 V with a
       narrow cascode, and every bench prints headroom_v, the smallest
       saturation margin of the core's sources, read from a replica slice
       at each node's voltage (benches/fixture.sp).
     - headroom_v of every bench: 0.136 V at tt, 0.096 V at ss_cold and
       0.015 V at ss_hot, 2 MHz (0.037 V at 20 MHz), with every row met at
       ss_hot and ss_cold. See D8.
   * - R5
     - Flicker noise left out. With 1 um NMOS the 2 MHz dynamic range was
       estimated at 32 dB.
     - blocking
     - Noise taken from the kit's models in .noise, output read as the
       current into the load. Integrator devices are 1.5 um long.
     - noise bench, dr_db at both settings and every corner: 39.8 dB
       (2 MHz) and 40.7 dB (20 MHz) at tt, 39.8 dB worst. The 2 MHz row
       stays pending at tt after four recorded attempts (D9).
   * - R6
     - A 1:N loss diode for Q of 100 needs W/L of 0.013 and 0.77 pF of gate
       on a 5 pF node.
     - major
     - The loss is the integrator's own copy, divided by a common-gate fan
       (one unit of nloss back into the node).
     - ripple rows at every corner, and the planted fault loss_ratio
       (INT4 returning 1 of 3 fan units instead of 1 of 5), which fails
       ripple_2m (1.42 dB at ss_hot).
   * - R7
     - Two plain drains on a lossless node with gm ro of 50 to 120 pull Q to
       22 to 57, varying with corner.
     - major
     - Drain conductance is counted in the choice of nloss. Output
       cascodes onto lossless nodes are not used in this cut, because they
       part the copy's drain voltage from its diode's.
     - ripple rows at every corner, all met. The model bench prints each
       node's output conductance (int*_gout_us) at every corner.
   * - R8
     - The trim step at code 0 was 3.1%, and a plain successive
       approximation ends a step off.
     - major
     - I_B goes as 12 + code, and the search ends on the nearer of two
       neighbouring codes.
     - every bench prints code. edge_err_pct is 0.36% (2 MHz) and 0.57%
       (20 MHz) at tt, 0.57% worst. The tuning sweep (make sweep-tuning,
       doc/sweeps/tuning.csv) gives the trim's reach at each corner.
   * - R9
     - The model row could not fail if the model trimmed itself, and the
       loss fault moved the edge by 0.23%.
     - major
     - The model runs at the transistors' code, and the loss fault is
       sized to fail ripple.
     - model bench, edge_diff_pct at every corner and both settings
       (model_edge rows). The loss fault fails ripple_2m on the transistors
       and, as a second [[fault]] entry, model_ripple_2m on the model, whose
       parameters come from the faulty core.
   * - R10
     - k = 0.1521 as 1:(n-1) is 1/7, 6% low.
     - minor
     - m:(n-m) from one shared copy, 3, 3, 8 and 8 of 53 units in S3.
     - tests/test_synth.py checks every ratio within 2%. ac bench rej_db
       over 30 mismatch samples at tt: 46.5 dB (2 MHz) and 49.7 dB
       (20 MHz) worst. The drawn fans divide 10 to 25% below their unit
       counts (doc/failures/model_divided_ratios.rst), which the rejection
       rows include.
   * - R11
     - A model with gm, output conductance and capacitance alone misses the
       2.4 to 4.5% shift of the -3 dB point from splitter poles.
     - minor
     - The model takes each splitter node's capacitance too, and also the
       lag of every copy, the measured divided ratios and the couplings
       between nodes.
     - model bench at both settings and every corner.
   * - C1
     - Noise and supply coupling were budgeted at the nominal 80 uA. With
       ss_hot at twice typical, ff_cold trims to 32 to 49 uA, so full scale
       (I_B/4) falls and both rows lose 3 to 6 dB there.
     - blocking
     - Every bench takes full scale as a quarter of the trimmed I_B, read
       from replicas of INT1's diode at the trimmed code (ib_ua), and the
       width setting lets the fast corner trim to about twice the current
       for the same gm.
     - noise and psr benches at every corner. The width setting raises the
       fast corner's I_B (ff_cold trims to 10.2 and 93.6 uA with wide low),
       and dynamic range at ff_cold is 40.2 and 41.4 dB. See D3 and D9.
   * - C2
     - The plan gives 0.45 dB of ripple at most for splitter poles from 17
       to 23 times the edge with Q 25. The signed graph gives 0.461 dB at
       17 times (0.451 dB with the integer N of 20, 11 and 22).
     - minor
     - None needed in the circuit, because N is chosen against the
       simulated lag. A Q of 24.3 keeps the whole range under 0.45 dB.
     - tests/test_synth.py keeps the case as an expected failure.

3. Second round
===============

The second round's findings, each with its failing case, its severity, the
fix taken and the run that covers it, are in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Full scale was read from the output's DC, which the output mirror
       made 0.77 of the integrator bias at ss_cold.
     - major
     - Full scale is a quarter of I_B read from replicas of INT1's diode
       units in the bench fixture, and the output is built like a core
       node (D7).
     - every bench prints ib_ua and out_ratio, the output bias over I_B:
       0.955 (ss_cold, 20 MHz) to 1.234 (ff_cold, 2 MHz). thd, noise and psr
       rows at every corner take full scale from ib_ua.
   * - D2
     - Supply rejection of 26.2 dB at ss_cold, 2 MHz, through the PMOS
       source switches in triode and S5's uncascoded output copy.
     - blocking
     - The PMOS range slices are switched at their gates from vbps and
       vbpcs, with no switch in any source. The output copy drains through
       a common-gate device. vbp and vbps carry 200 pF and vbpc and vbpcs
       45 pF of MOS capacitance to vdd (doc/failures/supply_rejection.rst).
     - psr rows at every corner and both settings: 35.3 dB worst (tt,
       2 MHz) and 35.8 dB (ss_cold, 20 MHz), against 34 dB. The 45 dB
       stretch rows are missed and printed.
   * - D3
     - Dynamic range of 35.9 dB at ff_cold, 20 MHz, where the trim draws
       the least current.
     - blocking
     - Units and capacitors scaled by 1.25, a gain-of-one output, light
       loss copies, a width setting that the trim sets at fast corners,
       half units for the 2 MHz setting, longer splitter units
       (doc/failures/dynamic_range.rst). ``make blocks`` prints each block's
       share of the noise.
     - noise rows at every corner: 20 MHz met everywhere (40.7 dB worst,
       tt), 2 MHz met at ss_hot, ss_cold and ff_cold (40.2 dB and more) and
       39.8 dB at tt, pending with four recorded attempts.
   * - D4
     - The noise bench at ff_cold, 2 MHz reached its operating point only
       by ngspice's transient fallback, and off units' sources floated.
     - major
     - Every off NMOS unit's source is held, at vdd where the group drains
       into a node and at its own low drain otherwise, the off PMOS slices'
       middles at vdd. The node shunt is gone.
     - noise bench at every corner and both settings, with no fallback
       note in its logs.
   * - D5
     - The README's edge figure differed from the run that it named.
     - minor
     - The README's table and the datasheet's are generated from one run's
       spec/values.csv by scripts/results_table.py (make readme), which
       names the run.
     - tests/test_results_table.py; the tables in README.md and
       doc/datasheet.md.
   * - D6
     - A supply ramp at ss_cold, 20 MHz made the output overshoot to 3.8
       times I_B for about 0.3 us.
     - minor
     - A power-up bench of its own prints the peak over the settled bias
       (powerup_peak_ratio) and the settling time to 10% (powerup_settle_us),
       and the datasheet states them. The step bench starts from the
       operating point.
     - powerup bench (``signoff sim signoff/hagladder.toml powerup --at
       fe_mhz=2,20``), run at tt and ss_cold; figures in the datasheet's
       section 4.4.
   * - D7
     - The revised output, S5's copy under a PMOS mirror diode, did not fit
       the stack at ss_hot.
     - blocking
     - The output is built like a core node: a cascoded source of 3 I_B,
       from which S5's double copy sinks through a common-gate device on
       vbnc.
     - psr and noise rows at ss_hot and ss_cold, all met; out_ratio 0.955
       to 1.234 and headroom_v positive at every corner.
   * - D8
     - ss_hot binds the stack, with 9 mV of headroom in the first cut.
     - blocking
     - The stack was sized at ss_hot at its trimmed I_B, switch drops
       counted, and the width setting stays off at ss_hot.
     - every row at ss_hot, all met. headroom_v at ss_hot is 0.015 V at
       2 MHz (code 55) and 0.037 V at 20 MHz (code 48), the least margin of
       the design, which the model bench sees as the sources' middle nodes.
   * - D9
     - Scaling alone could not close dynamic range.
     - blocking
     - Attempts beyond scaling: the width setting at fast corners, half
       units at 2 MHz, and a narrow width at tt, each recorded with its
       figure.
     - noise rows; doc/failures/dynamic_range.rst. The 2 MHz row stays
       pending at 39.85 dB (tt).
   * - D10
     - A slow DAC filter would make every power-up take over 100 us.
     - major
     - No slow filter. The DAC's units are sized quiet, and the bias lines'
       decoupling filters them.
     - function and step benches at every corner within the run's time;
       the powerup bench settles within about 5 us at tt.
   * - D11
     - Dropping all wire loads left the bias lines with none, and the
       core's own configuration could not trim.
     - major
     - Only the core's own nets lose their estimated loads once it is
       drawn. The top level keeps 80 fF on every bias line (top_wires), and
       the core's bench includes the schematic bias and DAC.
     - psr rows; edge_extracted in signoff/hagladder_core.toml at every
       corner.

4. Third and fourth rounds
==========================

The third round read the drawn core after a whole run (fan operating
points, a supply split by net and by n-well, a noise summary and the layout
script's placement, each in a copy at one corner). The fourth round worked
cases through the width trim and the tuning loop of the plan. The findings
on the filter are in the table below, each with its failing case, its
severity, the fix taken and the run that covers it. The tuning loop's
findings (E1, E2, E4, E5, E8) belong to the loop, which is not built yet.
Unless a row says otherwise, its figures come from ``signoff sim
signoff/hagladder.toml`` runs of the extracted core at every corner on
2026-12-23 between 21:00 and 21:55 UTC, before the unit rows were placed
again for F5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Every divided fan divided 16 to 29% below its unit count, because
       the rest fingers drained to vdd while the divided fingers drained
       into nodes near 0.69 V. The loss counts were tuned on the error, and
       the model took the measured ratios.
     - blocking
     - The rest fingers drain at a rest node in each block, held at the
       nodes' voltage by an NMOS follower from vdd whose gate line comes
       from a replica of half a node unit. Fan outputs are equal fingers in
       the schematic too. The loss fans were retuned to 1 of 7
       (doc/failures/fan_rest_drain.rst).
     - blocks bench, ratio_err_max_pct on the schematic core: 1.3% at tt
       and 1.4% at ss_cold, 2 MHz. Rejection rows on the extracted core: 50.7 dB worst (ss_cold, 2 MHz), against 46.5 dB before. The
       extracted core's small-signal ratios at 2 MHz are still 4 to 5%
       low (model bench), so the model keeps the measured ratios and the
       item stays in signoff/pending.
   * - F2
     - The PMOS sources had 14.7 mV of headroom at ss_hot, 2 MHz (code 55),
       and no row held headroom.
     - blocking
     - The width is a coarse trim of four levels a setting, with a level
       of 1.4 units (12.4 at 20 MHz) for the slow corners, and the
       cascode bias sits 10 mV lower for the main devices at ss_cold. The
       project rows headroom (at least 0.1 V) and landing_code (8 to 48)
       hold the search (doc/failures/trim_width.rst).
     - headroom and landing_code rows at every corner and both settings:
       0.102 V worst (ss_cold, 20 MHz) and 0.103 V at ss_cold, 2 MHz,
       against 0.015 V before, codes 9 to 41.
   * - F3
     - Supply rejection is 59 dB at DC but 35 dB at the edge, through the
       cascodes' drain-to-well junctions, S3's node first.
     - major
     - The source rows' well reaches up under the gate straps and the bias
       tracks, which had put 0.96 pF from vbps to the substrate, and a gate
       capacitor from each source array's always-on middle node pm_a to
       ground draws from x the current that the cascodes' junctions put in
       (doc/failures/supply_rejection_width.rst).
     - psr rows at every corner on the extracted core: 43.9 dB worst at
       20 MHz (ss_cold), against 31.4 dB before the fix, and 41.2 dB worst
       at 2 MHz (ss_cold), against 35.6 dB. The 45 dB stretch rows are
       printed and missed at ss_cold and ss_hot.
   * - F4
     - Dynamic range at tt, 2 MHz was 39.85 dB, because tt stayed on the
       full width.
     - major
     - The search starts at 2 MHz from the narrowest level and widens only
       for the code window or headroom. The DAC gives I_B in proportion to
       24 + code (doc/failures/dynamic_range.rst, attempt 5).
     - noise rows at every corner: 40.96 dB worst at 2 MHz (ss_hot, level
       3), 42.4 dB at tt, 2 MHz, and 41.3 dB worst at 20 MHz.
   * - F5
     - The units that conduct at 2 MHz sat 7 to 14 places from their
       diode's centroid, because each row was centred over all its units.
     - minor
     - Each unit's width group is read from the gate of its source switch,
       every group of two or more units is centred in mirrored pairs, and
       the single parts fill the middle of the row nearest their diode's
       (doc/failures/unit_row_centroids.rst).
     - tests/test_layout.py holds every copy's conducting centroid to its
       diode's at every setting and width level: 0.125 places at most at
       20 MHz (3.5 before) and 1 place at 2 MHz in the integrators and
       2 places in the splitters (46 before).
   * - E3
     - After a code step the bias lines settle with a time constant of
       3.2 us and need 13.1 us to reach 1%.
     - blocking
     - An input fast parts the lines' decoupling through wide switches
       whose gates follow vdd while fast is low, and bypasses the pass
       gates (doc/failures/bias_settling.rst).
     - code_step bench with fast high (printed, not judged), every corner
       and both settings: every line within 1% in 1.52 us at most (vbnc,
       ss_hot, 20 MHz). psr rows with fast low: 41.2 dB worst at 2 MHz and
       43.9 dB worst at 20 MHz (ss_cold).
   * - E6
     - With an offset of 12 the step from code 8 to 9 was 2.5 to 2.9% of
       the edge, and ss_hot, 2 MHz had 3.3% of reach left.
     - major
     - The DAC gives I_B in proportion to 24 + code, so a step is at most
       0.58/32, 1.8% of the edge, at the lowest landing code, and the
       width levels cover the corners' spread.
     - landing_code row: codes 10 (ss_cold, 20 MHz) to 43 (tt, 2 MHz). dac bench in
       signoff/hagladder_dac.toml, dnl_lsb within 0.12 LSB over 20
       mismatch samples at every corner. The tuning sweep was not rerun.
   * - E7
     - tt, 20 MHz gave 40.71 dB at 5.05 mW, so 41 dB and 5.0 mW could not
       both hold there.
     - major
     - The 20 MHz search keeps tt on level 2, and the budgets are 40.5 dB
       and 5.3 mW.
     - noise and power rows: 41.3 dB at tt, 20 MHz. The power bench had
       counted the fixture's headroom slices, 0.34 mW
       (doc/failures/power_headroom_replicas.rst); without them the power
       row gives 5.11 mW at tt, 20 MHz.
   * - X1
     - At 1.62 V, -40 C the off units' holds barely conducted, loading the
       nodes lossily: ripple 1.13 dB (ff, 2 MHz) and 1.15 dB (tt, 20 MHz).
     - major
     - Off sources pulled to vdd by a PMOS (doc/failures/off_unit_holds.rst).
     - ac at every crossing (doc/crossings.rst); tests/test_layout.py.
