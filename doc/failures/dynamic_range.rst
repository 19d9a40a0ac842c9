.. ==============================================================================
.. dynamic_range.rst   attempts on dynamic range at the fast corner
.. ==============================================================================

Dynamic range at the fast corner
================================

The first cut gave 35.9 dB of dynamic range at ff_cold, 20 MHz, and 36.0 dB
at ss_cold, 2 MHz, against 40 dB. Dynamic range goes as I_B times overdrive
at a fixed edge, and the trim draws the least current at ff_cold, while the
stack is tightest at ss_hot. Each attempt below was run with ``signoff sim
signoff/hagladder.toml noise`` on the schematic with estimated wire loads,
with full scale a quarter of the integrator bias.

Attempt 1: current, output path and DAC
---------------------------------------

Every device width and node capacitor grew by 1.25, the loss copies shrank
to a fifth of a unit (saving 2.3 I_B of wasted current), the output became a
passband gain of one, and the DAC lines were filtered by the bias lines'
decoupling. Power at tt, 20 MHz rose to 4.78 mW. A per-device noise summary
at ff_cold put the DAC and bias at 0.3% and the output source at 7%, with
the splitters at 53% and the integrators at 39%. The figures became 37.4 dB
(ff_cold, 2 MHz) and 38.0 dB (ff_cold, 20 MHz), 39.7 and 41.0 dB at tt.
Current alone cannot close the rest inside 5.0 mW.

Attempt 2: a width setting at 20 MHz
------------------------------------

Four of the nine range units of every NMOS group follow range and wide, and
the trim search trims again with wide low when its wide code is 12 or less,
a corner faster than typical. Six units then set the same gm with about
1.7 times the current. A copy of the netlists with four units off gave
40.6 dB at ff_cold, 20 MHz (code 33), and the built width setting gave
41.1 dB (code 16, later 41.5 dB). The 2 MHz setting, whose one always-on
unit cannot be narrowed, stayed at 37.4 dB.

Attempt 3: half units for the 2 MHz setting, longer splitter units
------------------------------------------------------------------

The always-on unit became two halves, one of them off when wide is low, so
the 2 MHz setting runs on half a unit at the fast corner and draws twice the
current. Narrowing at tt or ss_cold as well ran the DAC out of range (code
63 with the edge 14% low) and left ss_cold with no headroom, so the width
setting stays at fast corners. ff_cold, 2 MHz then gave 40.3 dB, and tt,
2 MHz was 39.7 dB, where flicker of the 0.94 x 0.5 um splitter units was
20% of the noise. Splitter units of 1.41 x 0.75 um (same overdrive, 2.25
times the area) cut that flicker and lowered the splitter poles from about
30 to 20 to 25 times the edge. The figures became 40.2 to 44.0 dB at every
corner and both settings.

Attempt 4: the narrow width at tt, 2 MHz
----------------------------------------

The trim search was run with the width threshold raised from code 12 to
code 30 at 2 MHz, so that tt also trims with wide low (a copy of
benches/trim.ctl, ``signoff sim signoff/hagladder.toml noise --corner tt
--at fe_mhz=2`` and ``ac`` on the extracted core). Dynamic range rose to
41.98 dB, but the search ended on code 63 with I_B at 21.8 uA and the edge
2.87% low, so tt keeps no trim reach for mismatch, supply or the DAC's own
spread, against a 3% edge limit. The threshold stays at code 12.

Attempt 5: the width as a coarse trim
-------------------------------------

Every NMOS device now has four width levels at each setting (0.4, 0.6, 1.0
and 1.4 units at 2 MHz, 5.4, 7.6, 10 and 12.4 at 20 MHz), the DAC gives
I_B in proportion to 24 + code, and the search sets the width before the
code, at 2 MHz the narrowest level that lands inside codes 8 to 48 with
0.1 V of headroom. On the extracted core (``signoff sim
signoff/hagladder.toml noise --corner C --samples 0 --at fe_mhz=F``) tt
gives 42.05 dB at 2 MHz (level 1, code 38, I_B 18.1 uA against 10.6 uA
before) and 40.73 dB at 20 MHz (level 2, code 10). ff_cold, 2 MHz gives
41.05 dB at level 0, ss_cold, 2 MHz 40.59 dB at level 2 (42.06 dB at level
1, where its ripple is 1.03 dB), and the 20 MHz setting 40.73 to 42.18 dB at
every corner. ss_hot, 2 MHz falls to 40.66 dB, because the headroom
guard moves it from level 2 to level 3 and its current from about 19 to
12.5 uA. A level between 1.0 and 1.4 units would keep more current there.

Result
------

Before attempt 5, dynamic range was met on the schematic with under 1 dB
of margin at tt and ff_cold, 2 MHz. On the extracted core the 2 MHz setting
gave 39.85 dB at tt and 40.2 to 42.5 dB at the other corners (``signoff run
signoff/hagladder.toml``), and the 20 MHz setting meets the row at every
corner. The tt figure stayed 0.15 dB short, and closing it needed a width
between half a unit and a whole one, which attempt 5 provides. After attempt
5 the 40 dB row holds at every corner and both settings, and the 41 dB aim
at 2 MHz holds at tt and ff_cold and misses at ss_hot and ss_cold.
