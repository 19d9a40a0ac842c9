hagladder psr: supply ripple referred to the input
* ==============================================================================
* psr.sp   output current from 10 mV on vdd, referred to the input
* ==============================================================================
.include ../spice/core.sp
.include ../spice/wires.sp
.include ../spice/hagladder.sp
.include fixture.sp

* Gmin stepping from the start and the KLU solver. Plain Newton never
* converges on this circuit, so its 100 iterations were lost at every
* operating point, and KLU factors the extracted core faster than Sparse.
.options noopiter klu

iin 0 iin dc 0 ac 1

.control
.include trim.ctl

* signal transfer, then ripple alone
let f_low = $fe_hz/1000
ac dec 50 $&f_low $fe_hz
set signal_plot = $curplot
let hsignal = i(vload)
alter iin ac = 0
alter vsupply ac = 0.01
let f_low = $fe_hz/1000
ac dec 50 $&f_low $fe_hz
let hs = {$signal_plot}.hsignal
let hv = i(vload)
set wr_singlescale
set wr_vecnames
wrdata psr.txt hs hv
echo "fe_hz = $fe_hz" > meta.txt
echo "ib_a = $ib_a" >> meta.txt
echo "vac_v = 0.01" >> meta.txt
.endc
.end
