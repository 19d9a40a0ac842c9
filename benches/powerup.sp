hagladder powerup: output from a supply ramp
* ==============================================================================
* powerup.sp   output current from a supply ramp at the trimmed code
* ==============================================================================
* Supply, range, width and code ramp up together over 20 edge periods, and
* the record runs 100 edge periods and 15 us on, by when the bias lines'
* decoupling has settled.
.include ../spice/core.sp
.include ../spice/wires.sp
.include ../spice/hagladder.sp
.include fixture.sp

iin 0 iin dc 0 ac 1

.control
.include trim.ctl

* power-up with the trimmed code
let t_ramp = 20/$fe_hz
alterparam vstart = 0
alterparam tramp = $&t_ramp
reset

let t_ramp = 20/$fe_hz
let t_end = 100/$fe_hz + 15u
let t_max = 1/(20*$fe_hz)
set t_ramp = "$&t_ramp"
set t_end = "$&t_end"
* only the output current is kept, so a long record stays small
save vload#branch
tran $&t_max $&t_end 0 $&t_max
let iout = i(vload)
set wr_singlescale
set wr_vecnames
wrdata powerup.txt iout
echo "t_ramp_s = $t_ramp" > meta.txt
echo "t_end_s = $t_end" >> meta.txt
.endc
.end
