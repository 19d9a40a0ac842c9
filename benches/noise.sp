hagladder noise: trimmed input-referred noise
* ==============================================================================
* noise.sp   input-referred noise of the whole filter
* ==============================================================================
* An estimate from .noise, as ngspice has no noise in transient. The input
* current source is the reference, so inoise is in A/sqrt(Hz). The output is
* the current into the load, read by a 1 Ohm transresistance, so the load's
* own noise (the next stage's) is not counted.
.include ../spice/core.sp
.include ../spice/wires.sp
.include ../spice/hagladder.sp
.include fixture.sp

* Gmin stepping from the start, as plain Newton never converges on this
* circuit. The Sparse solver stays, because KLU breaks .noise in this ngspice.
.options noopiter

iin 0 iin dc 0 ac 1
hsense isense 0 vload 1

.control
.include trim.ctl

* noise, 10 kHz to just past the edge
let f_high = $fe_hz*1.1
noise v(isense) iin dec 50 10k $&f_high
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
echo "fe_hz = $fe_hz" > meta.txt
echo "ib_a = $ib_a" >> meta.txt
.endc
.end
