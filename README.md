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
and every link inside the core is a plain NMOS copy that sinks its state
from the next node. S1, INT3, INT4 and S5 hold their states inverted, so
that every link of the graph is such a sink and the second harmonics of
neighbouring nodes alternate in sign. The lossy integrators terminate the
ladder with their diodes. A lossless integrator has no diode, and its loss
is its own loss copy divided by its fan. Every NMOS device is a set of unit
groups on one gate, each switched at its sources, so gates stay on their
nodes. Parts of 0.4 and 0.6 of a unit, decoded from width1 and width0, give
0.4, 0.6, 1.0 or 1.4 units at 2 MHz. Five range units, two more on with
range and width0 and four on with range and width1 give 5.4, 7.6, 10 or 12.4
units at 20 MHz in the integrators. The splitters keep nine range units at
every level, because their width sets only their pole and noise. An off
group's source is pulled to vdd by a PMOS on its own switch's gate where the
group drains into a node, so no hold near mid-supply leaves the group's
source capacitance on the node. The loss and k copies drain near 0.5 V and
hold their off sources at their own drain. The PMOS sources are switched at
their gates from the switched lines vbps and vbpcs, with no switch in any
source. The output node is built like a core node: a cascoded source of 3
I_B, from which S5's double copy sinks through a common-gate device. The
load takes I_B times out_ratio, the output bias over I_B that every bench
prints (its range is in the pin table of section 3), plus the filtered
signal, which rises with the current driven into iin. In the sign-off run of
2026-12-24 at 21:10 UTC the ac bench's gain at a thousandth of the edge was
0.69 (ff_cold, 2 MHz) to 0.80 (ss_cold, 20 MHz), with the fixture's source
and load. vbp and vbps carry 200 pF each, and vbpc and vbpcs 45 pF each, of
MOS capacitance to vdd, so that supply ripple moves every source's gate with
its source. Each of these capacitors joins its line through a transmission
gate that the input fast opens, while vbnc keeps its 3.2 pF. The PMOS
switches' gates are held at vss only by a weak sink, so they follow vdd at
the supply's ripple and add no capacitance to ground on the lines. While
fast is high the pass gates from the master to vbp and vbps are bypassed as
well, so the lines settle after a code step on the core's gates and the
master's gm alone. When fast falls the capacitors rejoin and the lines
settle once more, as at power-up.

The tuning DAC sinks (24 + code) x iref / 20 from the bias master, whose
two slices give I_B = 0.625 itune at 2 MHz, so I_B goes as 24 + code and no
code step exceeds 2% of the edge. The width level is a coarse trim and the
code a fine one. Every bench sets the width level first and then finds its
code by a 6-bit successive approximation on the -3 dB edge, ending on the
nearer of two neighbouring codes. A level is kept when codes 8 and 48
bracket the target and the landed code leaves 0.1 V of source headroom. At
2 MHz the search starts at the narrowest level and widens, because dynamic
range rises with current at a fixed edge. At 20 MHz it starts at level 2
(ten units), which holds power at tt, and moves only where that level
fails. A code holds the edge only at the temperature and supply at which it
was found, so the search is run again whenever either has moved.

The core is drawn by scripts/draw_layout.py, which reads every size, count
and net from spice/core.sp and the leaf netlists and draws the devices with
the kit's generators in Magic. The nine blocks stand side by side, with the
three splitters in the middle so that their nodes stay short, over a
common-centroid array of the 213 MIM units inside a ring of dummies. In each
block the units of a node's diode and copies share one row with a dummy at
each end. Every switched group of two or more units is centred on the row,
and the single parts fill its middle, so the centroid of each copy's
conducting units lies within 0.13 places of its diode's, or of the copies'
common centroid where there is no diode, at 20 MHz, and within one place at
2 MHz (two in the splitters, whose diode has three copies). The range
switches sit in a row below the units, every
divider fan is split into unit fingers that share one centroid with its rest
device, and the PMOS sources form one row in a common n-well. Straps on
metal1 reach horizontal metal2 tracks, metal3 trunks join each net's tracks,
the bias lines run in a channel above the blocks and the nodes in a channel
below them. The array holds each node's units in runs along its rows,
mirrored about the centre, with node trunks on metal4 at both sides.

![Layout of the core](doc/layout_core.png)

The tuning DAC is drawn by scripts/draw_dac.py from its own netlist with the
same rows, channels and generators. Its 107 units of 0.5 uA (the reference
diode's 20, the offset's 24 and the bits' 63) are long regular-Vt devices,
1 x 20 um at about 0.3 V of overdrive, because a short or wide unit would sit
in weak inversion at this current. Each group's units share one centroid in
an array of 5 by 23 places inside a ring of dummies, with the cascodes,
switches and code inverters in rows above. The drawn DAC covers 53,708 um2.

![Layout of the tuning DAC](doc/layout_dac.png)

The Verilog-A model in model/ describes each block by the equation of its
node, for OpenVAF. A unit's copy current follows the square law f(v) =
beta/2 (v - vt)^2 above vt, and a block's state s is f(V(x)) - I_B. Every
output sinks the state alone from its destination, whose own sources supply
the copy's DC as in the cells, so every node rests at vq = vt + sqrt(2 I_B /
beta). Each copy reaches its destination through a first-order lag (tau,
and tauk for a splitter's divided copies), and each node's source has a
middle node cs reached through gs. The table below gives the current that
each module draws from its terminals, with s' the lagged state.

| Module | Node x | Outputs |
|---|---|---|
| lossy_int | c dV(x)/dt + s + gout (V(x) - vq) | o: s' |
| lossless_int | c dV(x)/dt + loss s + gout (V(x) - vq) | o1, o2: s' |
| splitter | c dV(x)/dt + s + gout (V(x) - vq) | o1: s', o2: w2 s', k1..k4: (mj / ntot) s'k |

model/core.sp joins the blocks into `core_model iin iout` as spice/core.sp
joins the cells, adds a capacitor between every pair of nodes, and takes
every parameter from the instance, listed in its header.
hagladder/model.py compiles the modules and runs the model in ngspice.

The model bench (`model` in signoff/hagladder.toml, hagladder/model_bench.py)
takes the parameters from the extracted core at the trim search's code. It
injects a current into each core node in turn and inverts the node voltages
into the node admittance matrix from a tenth of the edge to the edge. Each
block's gm comes from its plain copies, each divided copy's ratio and each
copy's lag from its own entry, the couplings from the reverse entries, and
each node's capacitance, conductance and middle node from its own entry.
The model then runs at those parameters, never trimmed itself, and the bench
prints its edge against the transistors' (edge_diff_pct), with the block
figures beside it. The fans' rest fingers drain at a rest node held at the
nodes' voltage. In the sign-off run of section 2 the extracted core's
divided ratios lie within 2.4% of their finger counts at 2 MHz but 3.8 to
7.1% below them at 20 MHz, so the model takes the measured ratios
(doc/failures/model_divided_ratios.rst).

## 2. Results

The table below is generated by `make readme` from the values of a whole
sign-off run. The same command writes the specification table of
doc/datasheet.md from the same file, with every row at every corner and
setting.

<!-- results: generated by scripts/results_table.py -->
The figures below were made by `signoff run signoff/hagladder.toml`
(configuration signoff/hagladder.toml) on 2026-12-24 at 21:10 UTC. Every
transistor figure is from the extracted layout of core, tune_dac and the
schematic of the other cells. The model rows compare the Verilog-A model with
the same netlists. The tt columns give the typical corner (tt, 1.8 V, 27 C).
The worst figure is the one nearest to, or furthest past, its limit over every
corner, setting and mismatch sample of the run, and a stretch row gates
nothing.

| Row | Limit | tt, 2 MHz | tt, 20 MHz | Worst | Netlist | Status |
|---|---|---|---|---|---|---|
| Two-tone selectivity, tt | at least 40 dB | 61.6 dB | 57.8 dB | 57.8 dB, tt, 20 MHz | schematic, core, tune_dac extracted | met |
| Two-tone selectivity | at least 40 dB | 61.6 dB | 57.8 dB | 52.5 dB, ss_cold, 20 MHz | schematic, core, tune_dac extracted | met |
| Step residual (stability) | at most 1% | 0.00113% | 0.00504% | 0.00602%, ss_hot, 20 MHz | schematic, core, tune_dac extracted | met |
| Passband edge after trim | within 3% | 0.503% | 0.574% | 0.613%, ff_cold, 2 MHz | schematic, core, tune_dac extracted | met |
| Passband ripple | at most 1 dB | 0.807 dB | 0.420 dB | 0.869 dB, ff_cold, 2 MHz | schematic, core, tune_dac extracted | met |
| Rejection, 2 to 10 times the edge | at least 40 dB | 51.7 dB | 56.0 dB | 51.1 dB, ff_cold, 2 MHz | schematic, core, tune_dac extracted | met |
| Rejection, mismatch samples at tt | at least 35 dB | 49.5 dB | 54.3 dB | 49.5 dB, tt, 2 MHz, sample 29 | schematic, core, tune_dac extracted | met |
| Rejection, 2 to 10 times the edge (stretch) | at least 50 dB | 51.7 dB | 56.0 dB | 51.1 dB, ff_cold, 2 MHz | schematic, core, tune_dac extracted | stretch, met |
| Supply rejection | at least 34 dB | 47.1 dB | 46.5 dB | 41.2 dB, ss_cold, 2 MHz | schematic, core, tune_dac extracted | met |
| Supply rejection (stretch) | at least 45 dB | 47.1 dB | 46.5 dB | 41.2 dB, ss_cold, 2 MHz | schematic, core, tune_dac extracted | stretch, missed |
| THD at a third of the edge, full scale | at most 2% | 0.493% | 0.604% | 0.614%, ss_cold, 20 MHz | schematic, core, tune_dac extracted | met |
| Dynamic range, 10 kHz to the edge | at least 40 dB | 42.4 dB | 41.3 dB | 41.0 dB, ss_hot, 2 MHz | schematic, core, tune_dac extracted | met |
| Power, 20 MHz setting, tt | at most 5.5 mW | | 5.11 mW | 5.11 mW, tt, 20 MHz | schematic, core, tune_dac extracted | met |
| Model edge against transistors | at most 3% | 0.0688% | 0.124% | 0.168%, ff_cold, 20 MHz | Verilog-A model | met |
| Smallest saturation margin of the core's PMOS sources at the trimmed width and code, against 0.1 V because less sets the worst ripple at ss_hot | at least 0.1 V | 0.142 V | 0.143 V | 0.102 V, ss_cold, 20 MHz | schematic, core, tune_dac extracted | met |
| Trim code after the width search, inside 8 to 48 so that the code keeps reach at both ends | 8 to 48 | 43.0 | 13.0 | 10.0, ss_cold, 20 MHz | schematic, core, tune_dac extracted | met |
| Passband ripple of the Verilog-A model at the transistors' code, 2 MHz setting | at most 1 dB | 0.798 dB | | 0.860 dB, ff_cold, 2 MHz | Verilog-A model | met |
<!-- results end -->

Every row that is not met, and every part not yet built, stands in
`signoff/pending` with its figure and reason.

The drawn core passes `signoff run signoff/hagladder_core.toml` (SIGNOFF
PASS): no violation in KLayout's deck or Magic's full rules, an LVS match of
758 devices and 10 ports, and the planted layout fault caught by LVS. The
drawn DAC passes `signoff run signoff/hagladder_dac.toml` (SIGNOFF PASS):
no violation in either deck, an LVS match, and a differential nonlinearity
within 0.12 LSB over 20 mismatch samples at each of the four corners on the
extracted DAC, against 0.5 LSB. The
single-bench runs by which the extracted core's ripple and trim range were
closed are in doc/failures/ripple_extracted.rst and
doc/failures/trim_range_extracted.rst.

The model's THD against amplitude (a tenth of full scale to full scale) and
frequency (a tenth of the edge to the edge) at every corner and both
settings is in doc/sweeps/thd_model.csv (`make sweep-thd`), the edge against
every code at every corner in doc/sweeps/tuning.csv (`make sweep-tuning`),
and rejection over 100 mismatch samples at tt in
doc/sweeps/rejection_mismatch.csv (`make sweep-mismatch`). Each file names
the command and the date of its run, and none runs in CI. All three come
from the design before the width trim and the fans' rest nodes (commit
3effe8f) and were not run again on this one. Every bench of the
specification ran on this design at the eleven crossings of the
specification's ranges that the locked corners leave out
(doc/crossings.rst). The datasheet is doc/datasheet.md.

The power-up bench (`make powerup`) raises supply, iref, range, the width pins and the
trimmed code together from 0 over 20 edge periods and prints two figures
that no row limits. powerup_peak_ratio is the peak output current up to the
end of the record over the settled output bias at its end.
powerup_settle_us is the time after the end of the ramp at which the output
last lies outside 10% of that bias. doc/datasheet.md plots the run at tt.

The model with ideal parameters (gm 0.729 mS, 0.2 V overdrive, no loss or
drain conductance, splitter poles at 10^4 times the edge) rebuilds the
ladder, as the table below shows. The figures come from the model, made by
`python3 -m hagladder.model build/model --ideal 20e6`, with `--ratios units`
for the second row. The signed graph of hagladder/synth.py gives 0.177 dB
of ripple and 61.42 dB of rejection.

| k ratios | Ripple | Rejection | Edge |
|---|---|---|---|
| exact | 0.180 dB | 61.42 dB | +0.004% |
| unit counts of the cells | 0.185 dB | 60.72 dB | +0.05% |

## 3. Pins

The top level `hagladder` (spice/hagladder.sp) has these pins.

| Pin | Direction | Function |
|---|---|---|
| iin | in | signal current, full scale a peak of I_B / 4 |
| iout | out | I_B times out_ratio plus the filtered signal, into a diode load; out_ratio is 0.955 (ss_cold, 20 MHz) to 1.234 (ff_cold, 2 MHz) over the four corners of the sign-off run of 2026-12-24 at 21:10 UTC, and 0.917 to 1.420 over that run's 60 mismatch samples at tt |
| iref | in | 10 uA reference current |
| code5..code0 | in | fine edge trim, I_B proportional to 24 + code |
| range | in | high for the 20 MHz edge, low for 2 MHz |
| width1, width0 | in | coarse trim, width level 0 to 3 (0.4, 0.6, 1.0, 1.4 units at 2 MHz; 5.4, 7.6, 10, 12.4 at 20 MHz), set by the trim search before the code |
| vdd, vss | supply | 1.62 to 1.98 V |
| fast | in | high while the code steps in a calibration, for bias lines that settle in 2 us, low in use |

## 4. Use

The project needs these tools on the machine, with the SKY130A PDK under
`$PDK_ROOT`: `signoff`, the sign-off command, whose last line is the verdict
and where only SIGNOFF PASS is signed off; ngspice 45; OpenVAF; xschem; Magic; GNU
make; and Python 3.11 with venv. KLayout draws the layout picture. make installs numpy and pytest from PyPI into
build/venv, which leads PATH for everything that make runs, and adds
matplotlib there only for the datasheet's plots.

Two commands do the whole set-up and run on a fresh machine:

```
make        # netlists the cells and runs the whole filter at tt, printing its response figures
make test   # pytest, then signoff run on signoff/hagladder_core.toml, hagladder_dac.toml and hagladder.toml
```

`.ci/run` installs what it uses and calls `make test`. On a clean clone
with an empty HOME and nothing else running, on 8 cores, the last three
runs of the same netlists took 35 minutes 6 seconds with 215 CPU-minutes of
user time (2026-12-24, 21:10 UTC), 40 minutes 39 seconds with 248
CPU-minutes (22:07 UTC) and 37 minutes 0 seconds with 224 CPU-minutes
(22:50 UTC; specification rows 1556 s, planted faults 322 s), against the 30
minutes and 200 CPU-minutes that CI aims at. Runs beside CI can exhaust the
machine's memory: each transient of the extracted filter holds up to 2 GB. While working,
`make sim BENCH=thd CORNER=ss_hot` runs one bench at one corner,
`make blocks` prints each splitter node's pole and each lossless
integrator's Q in the trimmed filter, and `make drawings` redraws the
generated schematics from scripts/draw_cells.py and scripts/draw_bias_dac.py.
`make layout` draws the core and the DAC into build/layout (about 6 s),
`make dac-layout` the DAC alone after the core, `make
core-netlist` joins the core's LVS netlist in build/core, and `make plot` and
`make plot-dac` redraw doc/layout_core.png and doc/layout_dac.png. After a whole sign-off run, `make readme` rewrites the
results table of section 2 and the specification table of doc/datasheet.md
from build/signoff/hagladder/spec/values.csv (`RUN=folder` names another
run). `make powerup` runs the power-up bench at tt, `make code-step CORNER=ss_cold`
the code-step bench with fast high at both settings, and `make
datasheet-plots` redraws doc/plots/ from the same run, the power-up run and
the sweep files in doc/sweeps/. `make datasheet` does both.
`python3 -m hagladder.synth` prints the signal-flow graph with its signs, the
capacitors, the unit counts and the loss ratios. `make model` compiles the
Verilog-A model into build/model, and `python3 -m hagladder.model build/model
--ideal 20e6` compiles it and prints the AC figures of the ideal model.

Two long sweeps run outside CI, each through `signoff sim` on the extracted
core with the schematic bias and DAC. `make sweep-tuning` runs
benches/tuning.sp at every corner and both settings. After the trim search
the bench holds the chosen width and steps the code from 0 to 63, and the
edge at each code goes to doc/sweeps/tuning.csv. `make sweep-mismatch` runs
the ac bench over 100 fixed-seed mismatch samples at tt at each setting, and
each sample's code and rejection go to doc/sweeps/rejection_mismatch.csv.
Both files are generated. Their '#' lines give the command, the date, the
run time and the netlist, and end with a summary. A run that fails stays in
the file as a row with its failure, and the target then exits non-zero.
`SWEEP_JOBS` sets the cores for each sweep (4 by default). On an 8-core
machine shared with other runs, the tuning sweep took 31 minutes and the
mismatch sweep (202 runs on 3 cores) 42 minutes.

## 5. Files

| Path | Contents |
|---|---|
| cells/ | xschem leaf cells: lossy_int, lossless_int, splitter, bias, tune_dac |
| spice/ | core, top level and the estimated wire loads |
| scripts/ | schematic generators, cell netlisting, the core's layout script and its picture |
| benches/ | ngspice decks, one per bench, with the shared fixture and trim search |
| model/ | Verilog-A blocks and the model core |
| hagladder/ | synthesis script, measurement code and the model's runs |
| signoff/ | sign-off configurations of the filter and the drawn core, locked limits and the pending list |
| doc/ | datasheet and its plots, design review, crossings, design failure notes, the layout picture and the sweep results |
| tests/ | tests of the scripts and cells, with their cases, and the planted faults |

## 6. Known misses

signoff/pending lists every open item. None of the locked corners misses a
row of the specification. The extracted core's divided ratios at 20 MHz
are 3.8 to 7.1% below their finger counts, so the model takes the measured
ratios. Dynamic range at ss_hot, 2 MHz is 40.96 dB against the 41 dB budget
of the width trim, set by the sources' headroom at 1.62 V and 85 C
(doc/failures/dynamic_range.rst). Of the crossings outside the locked
corners, ff_hot_low gives 39.50 dB of dynamic range at 2 MHz against 40 dB
(doc/crossings.rst); ripple holds at every crossing, 0.93 dB at worst. The
blocks bench, which no row uses, stops at tt and ss_cold. The 45 dB supply
rejection stretch rows are printed and missed at the slow corners (41.2 dB
at ss_cold, 2 MHz). A whole CI run takes longer than CI's aim (section 4).

One test case fails and stays in as an expected failure, which does not fail
CI: with Q 25 on every lossless integrator, splitter poles at 17 times the
edge give 0.461 dB of ripple in the ideal graph, against the 0.45 dB that the
plan gives (tests/test_synth.py).
