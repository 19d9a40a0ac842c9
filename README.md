# hagladder

hagladder is a fifth-order elliptic current-mode low-pass filter for channel
selection in one I or Q path of a direct-conversion receiver on SKY130. A
range bit sets a 2 MHz or a 20 MHz passband edge, a 6-bit code trims the edge
at each corner, and the stopband holds 40 dB of rejection beside a switching
digital baseband.

## 1. Design

The filter simulates the doubly terminated RLC ladder of the 0.18 dB ripple
row (Amin 61.4 dB, stopband edge 2.00) by a signal-flow graph of five
square-law diode-and-capacitor integrators, three ratioed current splitters
and grounded cap_mim_m3_1 capacitors. There are no resistors. The
transmission-zero capacitors are merged into the node capacitors and return as
feed-forward ratios, made by current division from one shared copy.

```
                 code5..code0              range
                      |                      |
   iref --> tune_dac --itune--> bias --vbp, vbpc, vbnc--+
                                                        |
   iin --> INT1 -> S1 -> INT2 -> INT3 -> S3 -> INT4 -> INT5 -> S5 --> iout
           (core: integrators, splitters and capacitor array)
```

Every node is an NMOS gate with its capacitor, fed by cascoded PMOS sources,
and every link inside the core is a plain NMOS copy that sinks its state from
the next node. S1, INT3, INT4 and S5 hold their states inverted, so that
every link of the graph is such a sink and the second harmonics of
neighbouring nodes alternate in sign. The lossy integrators terminate the
ladder with their diodes. A lossless integrator has no diode, and its loss is
its own copy divided by nloss. The range bit switches nine of the ten units of
every device at their sources, so gates stay on their nodes and the current
density is the same at both settings. The output is one cascoded PMOS mirror,
which sources I_B plus the inverted signal into the load, with a passband
gain of about one half.

The tuning DAC sinks (12 + code) x iref / 10 from the bias master, so I_B
goes as 12 + code and the edge spans 2.5 times over the code. Its noise moves
every bias current at once, so its units are long (0.6 x 20 um) and run at
about 0.56 V overdrive. Every bench
finds its own code by a 6-bit successive approximation on the -3 dB edge,
ending on the nearer of two neighbouring codes.

## 2. Results

The table gives every row of the specification at the typical corner (tt,
1.8 V, 27 C) for both settings. Every figure is from the schematic with
estimated wire loads, made by `signoff run signoff/hagladder.toml`, and the
noise figures by `signoff sim signoff/hagladder.toml noise --corner tt`. The
worst corner of the same run is given beside it.

| Row | Limit | 2 MHz | 20 MHz | Worst corner | Status |
|---|---|---|---|---|---|
| Two-tone selectivity, tt (function_tt) | at least 40 dB | 77.7 dB | 80.6 dB | | met |
| Two-tone selectivity (function) | at least 40 dB | 77.7 dB | 80.6 dB | 69.5 dB, ss_hot, 2 MHz | met |
| Step residual (stability) | at most 1% | 0.006% | 0.005% | 0.009%, ss_cold, 2 MHz | met |
| Passband edge after trim | within 3% | 0.71% | -0.12% | 1.29%, ff_cold, 2 MHz | met |
| Passband ripple | at most 1 dB | 0.65 dB | 0.56 dB | 0.81 dB, ff_cold, 20 MHz | met |
| Rejection, 2 to 10 times the edge | at least 40 dB | 47.8 dB | 52.6 dB | 45.8 dB, ff_cold, 2 MHz | met |
| Rejection, 30 mismatch samples at tt | at least 35 dB | 45.0 dB | 49.3 dB | | met |
| Supply rejection | at least 34 dB | 32.6 dB | 33.7 dB | 26.2 dB, ss_cold, 2 MHz | open |
| THD at a third of the edge, full scale | below 2% | 0.69% | 0.61% | 0.82%, ff_cold, 2 MHz | met |
| Dynamic range, 10 kHz to the edge | at least 40 dB | 38.7 dB | 38.5 dB | 35.9 dB, ff_cold, 20 MHz | open |
| Power, 20 MHz setting, tt | at most 5.5 mW | | 3.91 mW | | met |
| Model edge against transistors | at most 3% | | | | not built |

The stretch rows (50 dB rejection, 45 dB supply rejection) are printed by the
same run and gate nothing. Every row that is not met, and every part not yet
built, stands in `signoff/pending` with its figure and reason. The layout, the
model and the planted faults are not built, so no figure above comes from an
extracted layout or from the model.

## 3. Pins

The top level `hagladder` (spice/hagladder.sp) has these pins.

| Pin | Direction | Function |
|---|---|---|
| iin | in | signal current, full scale a peak of I_B / 4 |
| iout | out | I_B plus the inverted, filtered signal, into a diode load |
| iref | in | 10 uA reference current |
| code5..code0 | in | edge trim, I_B proportional to 12 + code |
| range | in | high for the 20 MHz edge, low for 2 MHz |
| vdd, vss | supply | 1.62 to 1.98 V |

## 4. Use

The project needs these tools on the machine, with the SKY130A PDK under
`$PDK_ROOT`: `signoff`, the sign-off command, whose last line is the verdict
and where only SIGNOFF PASS is signed off; ngspice 45; xschem; GNU make; and
Python 3.11 with venv. make installs numpy and pytest from PyPI into
build/venv, which leads PATH for everything that make runs.

Two commands do the whole set-up and run on a fresh machine:

```
make        # netlists the cells and runs the whole filter at tt, printing its response figures
make test   # pytest, then signoff run on signoff/hagladder.toml
```

`.ci/run` installs what it uses and calls `make test`. While working,
`make sim BENCH=thd CORNER=ss_hot` runs one bench at one corner,
`make blocks` prints each splitter node's pole and each lossless
integrator's Q in the trimmed filter, and `make drawings` redraws the
generated schematics from scripts/draw_cells.py and scripts/draw_bias_dac.py.
`make blocks` also prints each block's share of the filter's input-referred
noise from 10 kHz to the edge (`noise_share_s5_pct` and so on), grouped by
instance path from ngspice's per-device noise summary. It always runs on the
schematics, because extraction renumbers the devices. The bench's own source
resistor, reference shunt, control resistors and load are printed apart
(`noise_bench_source_pct` and so on) and are not part of the filter's total.
`python3 -m hagladder.synth` prints the signal-flow graph with its signs, the
capacitors, the unit counts and the loss ratios.

## 5. Files

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells: lossy_int, lossless_int, splitter, bias, tune_dac |
| spice/ | core, top level and the estimated wire loads |
| benches/ | ngspice decks, one per bench, with the shared fixture and trim search |
| hagladder/ | synthesis script and measurement code |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review and design failure notes |
| tests/ | tests of the scripts and cells, with their cases |

## 6. Known misses

One test case fails and stays in as an expected failure, which does not fail
CI: with Q 25 on every lossless integrator, splitter poles at 17 times the
edge give 0.461 dB of ripple in the ideal graph, against the 0.45 dB that the
plan gives (tests/test_synth.py).
