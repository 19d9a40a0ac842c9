hagladder thd: full-scale tone at a third of the edge
* ==============================================================================
* thd.sp   distortion of a full-scale tone at fe/3
* ==============================================================================
.include ../spice/core.sp
.include ../spice/wires.sp
.include ../spice/hagladder.sp
.include fixture.sp

* Gmin stepping from the start and the KLU solver. Plain Newton never
* converges on this circuit, so its 100 iterations were lost at every
* operating point, and KLU factors the extracted core faster than Sparse.
.options noopiter klu

.param amplitude=1u
iin 0 iin dc 0 ac 1 sin(0 {amplitude} {fe_mhz*1e6/3})

.control
.include trim.ctl

* full scale is a quarter of the trimmed bias
let amplitude = $ib_a/4
alterparam amplitude = $&amplitude
reset

* 5 periods to settle, 10 to measure. Settling 5 periods rather than 10
* moves the THD by less than 0.02% of itself at tt and ss_cold.
let f0 = $fe_hz/3
let t_start = 5/f0
let t_stop = 15/f0
let t_step = 1/(400*f0)
set f0 = "$&f0"
set t_start = "$&t_start"
* only the output current is kept, so a long record stays small
save vload#branch
tran $&t_step $&t_stop 0 $&t_step
let iout = i(vload)
set wr_singlescale
set wr_vecnames
wrdata thd.txt iout
echo "fe_hz = $fe_hz" > meta.txt
echo "f0_hz = $f0" >> meta.txt
echo "t_start_s = $t_start" >> meta.txt
echo "periods = 10" >> meta.txt
.endc
.end
