# hagladder datasheet

Fifth-order elliptic current-mode low-pass filter for SKY130

## 1. Description

hagladder selects the channel in one I or Q path of a direct-conversion
receiver. It takes a signal current from a transconductor, passes it up to
an edge of 2 MHz or 20 MHz, and holds at least 40 dB of rejection from two
to ten times the edge beside a switching digital baseband. The output is a
current into a diode-connected NMOS load.

The filter is a signal-flow-graph simulation of the doubly terminated RLC
ladder of the 0.18 dB ripple row (Amin 61.4 dB, stopband edge 2.00). Five
square-law integrators, each an NMOS diode with a grounded capacitor, hold
the ladder's node voltages and branch currents as currents, and three
ratioed current splitters close the loops. The capacitors are cap_mim_m3_1
units and there are no resistors. The transmission-zero capacitors of the
ladder are merged into the node capacitors and return as feed-forward ratios
from 0.034 to 0.15, made by dividing one shared copy between common-gate
devices.

```
                 code5..code0              range, width1..0
                      |                         |
   iref --> tune_dac --itune--> bias --vbp, vbps, vbpc, vbpcs, vbnc--+
                                                                     |
   iin --> INT1 -> S1 -> INT2 -> INT3 -> S3 -> INT4 -> INT5 -> S5 --> iout
           (core: integrators, splitters and capacitor array)
```

Each node is an NMOS gate with its capacitor, fed by cascoded PMOS sources,
and each link between blocks is a plain NMOS copy that sinks the source
block's state from the next node. S1, INT3, INT4 and S5 hold their states
inverted. All links are then copies of one kind, and the square-law second
harmonics of neighbouring nodes alternate in sign and partly cancel. The
lossy integrators terminate the ladder with their diodes. A lossless
integrator has no diode, and its loss is a divided copy of its own state fed
back into its node, with the ratio chosen to cancel the lag of the splitter
poles.

The range bit scales every integrator and splitter current and device width
by ten. Each NMOS device is a set of unit groups on one gate, and the
groups are switched in series with their sources, so that every gate stays
on its node. An off group's source is pulled to vdd by a PMOS on its own
switch's gate where the group drains into a node, and held at its own drain
in the loss and k copies, which drain near 0.5 V. Small parts of 0.4 and 0.6 of a unit set the 2 MHz width, and
range units add the 20 MHz width. The divided fans' rest fingers drain at a
rest node in each block, held at the nodes' voltage by an NMOS follower, so
every divided ratio follows its finger count. The PMOS source units are
switched at their gates from the switched bias lines vbps and vbpcs, so no
switch sits in series with a source. The 6-bit code sets the integrator
bias I_B in proportion to 24 + code. Two width pins choose one of four
unit counts for each setting as a coarse trim, so that every corner lands
inside codes 8 to 48 with 0.1 V of source headroom, at the most current
that the edge allows at 2 MHz. The output node is built like a core node, with a
cascoded PMOS source from which a double copy of S5's state sinks through a
common-gate device, so that no uncascoded drain sees vdd. The load takes the
output's quiescent current, I_B times the ratio out_ratio that every bench
prints (its range is in the pin table of section 2), plus the filtered
signal, which rises with the current driven into iin. In the sign-off run
of section 3 the ac bench's gain at a thousandth of the edge was 0.69
(ff_cold, 2 MHz) to 0.80 (ss_cold, 20 MHz), with the source and load of
section 6.

## 2. Pins

The top level is the subcircuit `hagladder` of spice/hagladder.sp, with these
pins.

| Pin | Direction | Function |
|---|---|---|
| iin | input | signal current, full scale a peak of I_B / 4 |
| iout | output | I_B times out_ratio plus the filtered signal, into a diode-connected NMOS load; out_ratio is 0.955 (ss_cold, 20 MHz) to 1.234 (ff_cold, 2 MHz) over the four corners of the sign-off run of 2026-12-24 at 21:10 UTC (section 3), and 0.917 to 1.420 over that run's 60 mismatch samples at tt |
| iref | input | 10 uA reference current for the tuning DAC |
| code5..code0 | input | fine edge trim, I_B in proportion to 24 + code |
| range | input | high for the 20 MHz edge, low for 2 MHz |
| width1, width0 | input | coarse trim, width level 0 to 3: 0.4, 0.6, 1.0 or 1.4 units at 2 MHz, 5.4, 7.6, 10 or 12.4 at 20 MHz |
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | ground |
| fast | input | high while the code steps in a calibration, for bias lines that settle in 2 us, low in use |

The width level and the code are set by a trim search at each corner
(section 6). A code holds the edge only at the temperature and supply at
which it was found, so the search is run again whenever either has moved.

## 3. Specification

The table below gives every row of the specification at each corner and
setting of one whole sign-off run. It is generated from that run's
spec/values.csv by `make readme`, which writes the results table of the
README from the same file.

<!-- specification table: generated by scripts/results_table.py -->
The figures below were made by `signoff run signoff/hagladder.toml`
(configuration signoff/hagladder.toml) on 2026-12-24 at 21:10 UTC. Every
transistor figure is from the extracted layout of core, tune_dac and the
schematic of the other cells. The model rows compare the Verilog-A model with
the same netlists. Every row is given at each corner and setting that it is
judged at, and a mismatch row gives the worst of its samples. The worst figure
is the one nearest to, or furthest past, its limit, and a stretch row gates
nothing.

| Row | Setting | Limit | tt | ss_hot | ss_cold | ff_cold | Worst | Netlist | Status |
|---|---|---|---|---|---|---|---|---|---|
| Two-tone selectivity, tt | 2 MHz | at least 40 dB | 61.6 dB | | | | 61.6 dB, tt, 2 MHz | extracted core and tune_dac, other cells schematic | met |
| Two-tone selectivity, tt | 20 MHz | at least 40 dB | 57.8 dB | | | | 57.8 dB, tt, 20 MHz | extracted core and tune_dac, other cells schematic | met |
| Two-tone selectivity | 2 MHz | at least 40 dB | 61.6 dB | 64.4 dB | 60.7 dB | 58.6 dB | 58.6 dB, ff_cold, 2 MHz | extracted core and tune_dac, other cells schematic | met |
| Two-tone selectivity | 20 MHz | at least 40 dB | 57.8 dB | 56.9 dB | 52.5 dB | 57.9 dB | 52.5 dB, ss_cold, 20 MHz | extracted core and tune_dac, other cells schematic | met |
| Step residual (stability) | 2 MHz | at most 1% | 0.00113% | 0.00137% | 0.00112% | 0.000882% | 0.00137%, ss_hot, 2 MHz | extracted core and tune_dac, other cells schematic | met |
| Step residual (stability) | 20 MHz | at most 1% | 0.00504% | 0.00602% | 0.00397% | 0.00211% | 0.00602%, ss_hot, 20 MHz | extracted core and tune_dac, other cells schematic | met |
| Passband edge after trim | 2 MHz | within 3% | 0.503% | 0.282% | 0.0357% | 0.613% | 0.613%, ff_cold, 2 MHz | extracted core and tune_dac, other cells schematic | met |
| Passband edge after trim | 20 MHz | within 3% | 0.574% | -0.0533% | 0.558% | 0.449% | 0.574%, tt, 20 MHz | extracted core and tune_dac, other cells schematic | met |
| Passband ripple | 2 MHz | at most 1 dB | 0.807 dB | 0.743 dB | 0.843 dB | 0.869 dB | 0.869 dB, ff_cold, 2 MHz | extracted core and tune_dac, other cells schematic | met |
| Passband ripple | 20 MHz | at most 1 dB | 0.420 dB | 0.469 dB | 0.437 dB | 0.722 dB | 0.722 dB, ff_cold, 20 MHz | extracted core and tune_dac, other cells schematic | met |
| Rejection, 2 to 10 times the edge | 2 MHz | at least 40 dB | 51.7 dB | 53.4 dB | 52.2 dB | 51.1 dB | 51.1 dB, ff_cold, 2 MHz | extracted core and tune_dac, other cells schematic | met |
| Rejection, 2 to 10 times the edge | 20 MHz | at least 40 dB | 56.0 dB | 56.8 dB | 55.1 dB | 54.3 dB | 54.3 dB, ff_cold, 20 MHz | extracted core and tune_dac, other cells schematic | met |
| Rejection, mismatch samples at tt | 2 MHz | at least 35 dB | 49.5 dB, worst of 30 | | | | 49.5 dB, tt, 2 MHz, sample 29 | extracted core and tune_dac, other cells schematic | met |
| Rejection, mismatch samples at tt | 20 MHz | at least 35 dB | 54.3 dB, worst of 30 | | | | 54.3 dB, tt, 20 MHz, sample 3 | extracted core and tune_dac, other cells schematic | met |
| Rejection, 2 to 10 times the edge (stretch) | 2 MHz | at least 50 dB | 51.7 dB | 53.4 dB | 52.2 dB | 51.1 dB | 51.1 dB, ff_cold, 2 MHz | extracted core and tune_dac, other cells schematic | stretch, met |
| Rejection, 2 to 10 times the edge (stretch) | 20 MHz | at least 50 dB | 56.0 dB | 56.8 dB | 55.1 dB | 54.3 dB | 54.3 dB, ff_cold, 20 MHz | extracted core and tune_dac, other cells schematic | stretch, met |
| Supply rejection | 2 MHz | at least 34 dB | 47.1 dB | 44.6 dB | 41.2 dB | 48.9 dB | 41.2 dB, ss_cold, 2 MHz | extracted core and tune_dac, other cells schematic | met |
| Supply rejection | 20 MHz | at least 34 dB | 46.5 dB | 48.0 dB | 43.9 dB | 45.3 dB | 43.9 dB, ss_cold, 20 MHz | extracted core and tune_dac, other cells schematic | met |
| Supply rejection (stretch) | 2 MHz | at least 45 dB | 47.1 dB | 44.6 dB | 41.2 dB | 48.9 dB | 41.2 dB, ss_cold, 2 MHz | extracted core and tune_dac, other cells schematic | stretch, missed |
| Supply rejection (stretch) | 20 MHz | at least 45 dB | 46.5 dB | 48.0 dB | 43.9 dB | 45.3 dB | 43.9 dB, ss_cold, 20 MHz | extracted core and tune_dac, other cells schematic | stretch, missed |
| THD at a third of the edge, full scale | 2 MHz | at most 2% | 0.493% | 0.570% | 0.458% | 0.440% | 0.570%, ss_hot, 2 MHz | extracted core and tune_dac, other cells schematic | met |
| THD at a third of the edge, full scale | 20 MHz | at most 2% | 0.604% | 0.598% | 0.614% | 0.542% | 0.614%, ss_cold, 20 MHz | extracted core and tune_dac, other cells schematic | met |
| Dynamic range, 10 kHz to the edge | 2 MHz | at least 40 dB | 42.4 dB | 41.0 dB | 42.4 dB | 41.4 dB | 41.0 dB, ss_hot, 2 MHz | extracted core and tune_dac, other cells schematic | met |
| Dynamic range, 10 kHz to the edge | 20 MHz | at least 40 dB | 41.3 dB | 42.5 dB | 41.4 dB | 41.8 dB | 41.3 dB, tt, 20 MHz | extracted core and tune_dac, other cells schematic | met |
| Power, 20 MHz setting, tt | 20 MHz | at most 5.5 mW | 5.11 mW | | | | 5.11 mW, tt, 20 MHz | extracted core and tune_dac, other cells schematic | met |
| Model edge against transistors | 2 MHz | at most 3% | 0.0688% | 0.120% | 0.0802% | 0.0510% | 0.120%, ss_hot, 2 MHz | Verilog-A model | met |
| Model edge against transistors | 20 MHz | at most 3% | 0.124% | 0.163% | 0.102% | 0.168% | 0.168%, ff_cold, 20 MHz | Verilog-A model | met |
| Smallest saturation margin of the core's PMOS sources at the trimmed width and code, against 0.1 V because less sets the worst ripple at ss_hot | 2 MHz | at least 0.1 V | 0.142 V | 0.134 V | 0.103 V | 0.149 V | 0.103 V, ss_cold, 2 MHz | extracted core and tune_dac, other cells schematic | met |
| Smallest saturation margin of the core's PMOS sources at the trimmed width and code, against 0.1 V because less sets the worst ripple at ss_hot | 20 MHz | at least 0.1 V | 0.143 V | 0.103 V | 0.102 V | 0.151 V | 0.102 V, ss_cold, 20 MHz | extracted core and tune_dac, other cells schematic | met |
| Trim code after the width search, inside 8 to 48 so that the code keeps reach at both ends | 2 MHz | 8 to 48 | 43.0 | 22.0 | 37.0 | 30.0 | 43.0, tt, 2 MHz | extracted core and tune_dac, other cells schematic | met |
| Trim code after the width search, inside 8 to 48 so that the code keeps reach at both ends | 20 MHz | 8 to 48 | 13.0 | 26.0 | 10.0 | 12.0 | 10.0, ss_cold, 20 MHz | extracted core and tune_dac, other cells schematic | met |
| Passband ripple of the Verilog-A model at the transistors' code, 2 MHz setting | 2 MHz | at most 1 dB | 0.798 dB | 0.735 dB | 0.845 dB | 0.860 dB | 0.860 dB, ff_cold, 2 MHz | Verilog-A model | met |
<!-- specification table end -->

A stretch row is printed beside its binding row and gates nothing. A row
marked not run has no bench or no figure in the run, and section 7 gives the
reason.

## 4. Typical curves

Every plot is drawn by `make datasheet-plots` (scripts/plot_datasheet.py)
from the files of one run. The title of each plot names the run folder or
sweep file and its date, and says whether the curve comes from the extracted
core, the schematic or the model. In the sign-off runs the core is extracted
by Magic (capacitance only) and the bias and tune_dac cells are schematics.

### 4.1 Frequency response

The plot below gives the response after trim at each corner and both
settings, against the response at the lowest frequency, with the passband
enlarged in the inset. The dashed line is the rejection limit from two to
ten times the edge.

![Relative gain after trim](plots/ac_response.png)

### 4.2 Noise

The plot below gives the input-referred noise current density after trim.
It is estimated from .noise, with the noise of the load left out. The
dynamic range of the table integrates this density from 10 kHz to the edge
against full scale, a sine of peak I_B / 4.

![Input-referred noise](plots/noise.png)

### 4.3 Supply rejection

The plot below gives, at each frequency up to the edge, full scale over the
output current that 10 mV on vdd causes, referred to the input through the
signal transfer at the same frequency. The table's figure is the least value
of each curve.

![Supply rejection](plots/psr.png)

### 4.4 Power-up

The plot below gives the output current while vdd, iref, range, the width pins and the
trimmed code rise together from zero over 20 edge periods, at tt. The output
overshoots its settled bias during the ramp. Each panel prints the peak over
the settled bias and the time after the ramp at which the output last leaves
10% of that bias. The curve comes from `make powerup`, which runs the power-up
bench at tt alone, and the same bench prints these figures at any corner.

![Power-up](plots/powerup.png)

In the run plotted here (`signoff sim signoff/hagladder.toml powerup --corner
tt --samples 0 --at fe_mhz=2,20` on 2026-12-23 at 23:21 UTC, extracted core
and DAC, width trim) the peak was 1.15 times the settled bias at the 2 MHz
setting and 1.00 times at 20 MHz, and the output settled 1.80 us and
11.1 us after the ramp. The 20 MHz figure follows the bias lines' slow
settling, which the fast input now shortens when it is high. No other
corner was run, and the run predates the supply-ripple capacitor, the
bias's fast switches and the off units' pull-ups.

### 4.5 Tuning

The plot below gives the passband edge against the tuning code at each
corner, with the width level that the trim search chose there.
The shaded band is the edge limit after trim. Every code is one AC analysis
of the extracted core, written to doc/sweeps/tuning.csv by the tuning sweep.

![Edge against code](plots/tuning.png)

### 4.6 Distortion

The plot below gives the THD of the Verilog-A model against the amplitude of
a tone and its frequency, at every corner and both settings. The model takes
the parameters of its blocks from the model bench on the extracted core at
each corner's trimmed code, and keeps the square law of every node. The
points come from doc/sweeps/thd_model.csv (`make sweep-thd`, 2026-12-23 at
14:07 UTC), 288 transients with none failed. At full scale the model's THD
is 0.44 to 0.56% at a third of the edge, against the transistors' 0.46 to
0.62% in the table, and it peaks at 1.76% at half the edge (ff_cold, 2 MHz),
where the second harmonic falls near the edge. At half of full scale and
below it is at most 0.88% at every frequency.

![THD of the model](plots/thd_model.png)

## 5. Layout

The core and the tuning DAC are drawn. The bias stays a schematic. The
table below gives the area of each drawn block, as signoff prints it
(core.area_um2 and tune_dac.area_um2).

| Block | Area | Drawn by |
|---|---|---|
| core | 0.723 mm2 | scripts/draw_layout.py |
| tune_dac | 0.054 mm2 | scripts/draw_dac.py |

![Layout of the core](layout_core.png)

scripts/draw_layout.py draws the core with the kit's device generators in
Magic and reads every size, count and net from spice/core.sp and the leaf
netlists. The nine blocks stand side by side with the three splitters in the
middle, so that the splitter nodes stay short, above a common-centroid array
of the MIM units inside a ring of dummies. Within a block, the units of a
node's diode and its copies are interdigitated in one row with a dummy at
each end, each divider shares one centroid with its rest device, and the
PMOS sources share one n-well. The array holds each node's units in runs
along its rows, mirrored about the centre, with the node trunks on metal4
at both sides. `signoff run signoff/hagladder_core.toml` judges the drawn
core by DRC in KLayout's and Magic's decks, LVS against the core's netlist,
and the edge after trim on the extracted core.

![Layout of the tuning DAC](layout_dac.png)

scripts/draw_dac.py draws the DAC's units of 0.5 uA (1 x 20 um) in a
common-centroid array of places inside a ring of dummies, with the
cascodes, switches and code inverters in rows above it.
`signoff run signoff/hagladder_dac.toml` judges it by DRC, LVS and the
differential nonlinearity of the extracted DAC over every code, loaded by
the schematic bias master, for 20 mismatch samples at every corner.

## 6. Test conditions

Every figure of the table comes from an ngspice testbench around the top
level. The fixture of benches/fixture.sp applies
these conditions to every bench.

| Item | Condition |
|---|---|
| Source | signal current into iin, with 200 kOhm and 0.1 pF to the input's quiescent voltage |
| Load | diode-connected nfet_01v8, W = 28 um, L = 1.5 um, sensed by a 0 V source |
| Reference | 10 uA into iref, with a 1 MOhm shunt to vss |
| Controls | code5..code0, range, width1 and width0 from the supply level through 1 kOhm each |
| Full scale | a peak of I_B / 4, with I_B read from replicas of INT1's diode at the trimmed code |

The 20 MHz power figure is at width level 2. A reference above 10 uA can
move the trim to level 1 at tt, and power then exceeds the specification's
5.5 mW.

The corners of the table are these, with the kit's resistor and capacitor
corners high at the slow corners and low at the fast one.

| Corner | Process | vdd | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_hot | ss | 1.62 V | 85 C | high |
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_cold | ff | 1.98 V | -40 C | low |

Rejection is also run over 30 fixed-seed mismatch samples at tt. Every bench
first sets the width level and then trims the code by a 6-bit successive
approximation on the -3 dB frequency, taking the edge as that frequency over
1.0884 (the ratio of the ideal response) and ending on the nearer of two
neighbouring codes. A level is kept when codes 8 and 48 bracket the target
and the landed code leaves 0.1 V of source headroom.
The benches measure as follows.

| Bench | Stimulus | Figure |
|---|---|---|
| ac | AC from fe/1000 to 20 fe | edge error, ripple from the lowest point to the edge, least rejection from 2 fe to 10 fe |
| noise | .noise from 10 kHz to 1.1 fe, referred to iin | dynamic range from 10 kHz to fe |
| psr | AC of 10 mV on vdd up to fe | least supply rejection, as in section 4.3 |
| thd | full-scale tone at fe/3, 10 periods settled, 10 measured | THD of harmonics 2 to 9 |
| power | 20 edge periods, the second half averaged | supply power |
| function | power-up ramp, then tones of half full scale each at fe/4 and 4 fe | pass tone over stop tone, each against its input |
| step | quarter-scale step from the operating point | largest error from 10 edge periods after the step, share of the step |
| powerup | power-up ramp over 20 edge periods | peak over the settled bias, settling time (printed, not judged) |

The model bench measures the core before it runs the model. At the trim
search's code it injects a current into each of the eight core nodes in turn
(INT1 to INT5, S1, S3, S5) and inverts the node voltages into the node
admittance matrix from fe/10 to fe. Each block's gm comes from its plain
copies, each divided copy's ratio and each copy's lag from its own entry,
the couplings between nodes from the reverse entries, and each node's
capacitance, conductance and source middle node from its own entry. The
Verilog-A model (model/, compiled by OpenVAF in the run folder) then runs at
those parameters, and the bench prints its edge against the transistors'.
The model is never trimmed itself.

The function bench measures 8 periods of the pass tone after 100 edge
periods and 15 us, by when the decoupled bias lines have settled. ngspice
has no noise in transient analysis, so dynamic range is estimated from
.noise, and THD is measured on a noiseless record.

## 7. Known limits

The items below stand open in signoff/pending. None of them is a row of the
specification.

| Item | State |
|---|---|
| Divided ratios, extracted core | within 2.4% of the finger counts at 2 MHz and 3.8 to 7.1% below them at 20 MHz in small signal |
| Dynamic range budget, 2 MHz | 40.96 dB at ss_hot against the 41 dB budget of the width trim, set by the sources' headroom |
| Crossing ff_hot_low | dynamic range 39.50 dB at 2 MHz against 40 dB (doc/crossings.rst) |
| Blocks bench | stops at tt and ss_cold; no row uses it |
| Bias wiring and junctions | estimated, the bias is not drawn |

The tuning curves of section 4.5 and the model's THD of section 4.6 come
from sweeps of the design before the width trim and the fans' rest nodes
(doc/sweeps/, commit 3effe8f), and were not run again. The power-up curve of
section 4.4 comes from the design before the supply-ripple capacitor, the
bias's fast switches and the off units' pull-ups, and was not run again.
