hagladder function: two tones from power-up
* ==============================================================================
* function.sp   pass tone at fe/4 against stop tone at 4 fe, from power-up
* ==============================================================================
* Supply, range and code ramp up together over 20 edge periods. Each tone
* is half of full scale, so together they reach full scale.
.include ../spice/core.sp
.include ../spice/wires.sp
.include ../spice/hagladder.sp
.include fixture.sp

* Gmin stepping from the start and the KLU solver. Plain Newton never
* converges on this circuit, so its 100 iterations were lost at every
* operating point, and KLU factors the extracted core faster than Sparse.
.options noopiter klu

.param tone=1u
iin  0 iin dc 0 ac 1 sin(0 {tone} {fe_mhz*1e6/4})
iin2 0 iin dc 0 sin(0 {tone} {fe_mhz*1e6*4})

.control
.include trim.ctl

* power-up with the trimmed code
let tone = $ib_a/8
let t_ramp = 20/$fe_hz
alterparam tone = $&tone
alterparam vstart = 0
alterparam tramp = $&t_ramp
reset

* settle for 100 edge periods and the bias lines' 15 us, then 8 periods of
* the pass tone
let t_start = 100/$fe_hz + 15u
let t_stop = t_start + 32/$fe_hz
let t_step = 1/(50*$fe_hz)
let f_pass = $fe_hz/4
let f_stop = $fe_hz*4
let tone = $ib_a/8
set t_start = "$&t_start"
set t_stop = "$&t_stop"
set f_pass = "$&f_pass"
set f_stop = "$&f_stop"
set tone = "$&tone"
* only the output current is kept, so a long record stays small
save vload#branch
tran $&t_step $&t_stop 0 $&t_step
let iout = i(vload)
set wr_singlescale
set wr_vecnames
wrdata function.txt iout
echo "f_pass_hz = $f_pass" > meta.txt
echo "f_stop_hz = $f_stop" >> meta.txt
echo "a_pass_a = $tone" >> meta.txt
echo "a_stop_a = $tone" >> meta.txt
echo "t_start_s = $t_start" >> meta.txt
echo "t_stop_s = $t_stop" >> meta.txt
.endc
.end
