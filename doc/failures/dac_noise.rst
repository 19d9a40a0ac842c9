.. ==============================================================================
.. dac_noise.rst   tuning DAC noise on every bias current
.. ==============================================================================

Tuning DAC noise on every bias current
======================================

Every bias current of the core follows itune, so the DAC's relative noise
reaches the output at full I_B. The first DAC built its units as 1 x 4 um
regular-Vt devices at about 0.19 V overdrive. The blocks bench (schematic)
put the DAC at 10.6% of the filter's integrated input noise at ff_cold,
20 MHz setting, and at 12.5% at ss_cold, 2 MHz setting, with the bias block
at another 1.7% and 2.2%. Three quarters of the DAC's part came from the ten
reference units, whose relative noise at the 10 uA pin current every output
unit copies, and about a third of it was flicker.

The units are now 0.6 x 20 um at 0.56 V overdrive (tt), and the cascodes are
0.5 um long to keep the gate line light. The blocks bench (schematic) gives
the DAC 2.1% at ff_cold, 20 MHz setting, and 2.4% at ss_cold, 2 MHz setting,
and DAC and bias together 3.9% and 4.9%. The bias_dac bench holds the
transfer within 0.83% of (12 + code) x iref / 10 over the compliance sweep at
every corner, the worst being ss_hot with itune forced to 0.6 V, below the
0.69 V where the master's diode sits at code 63.

Two limits set the size. The 85 unit gates (about 10 pF) hang on the
reference, whose gm is only that of ten units, so a longer unit slows the
line at power-up. A 5 pF capacitor on the unit gates with 0.5 x 16 um units
took the DAC's noise down by a further 14% (DAC and bias alone with a core
source slice, schematic, run by hand), but at ss_hot itune then took 5.2 us
to settle within 0.01% of a power-up ramp, and the step bench's residual at
ss_hot, 20 MHz setting, rose from 0.004% to 0.25%. The capacitor was
dropped. With the final units itune settles in 3.2 us and the residual is
0.004% again. Units of 0.42 x 20 um did not reach an operating point at
ss_cold in the same hand run.

The higher overdrive raises the iref pin to 1.02 to 1.18 V over the corners,
against 0.74 to 0.79 V before, so the bench's 1 MOhm shunt takes about 3% more
of the reference current. The trim absorbs it, but at ff_cold the code did
not move, and the trimmed I_B, and with it full scale, fell by 3%.
