hagladder step: quarter-scale step from the operating point
* ==============================================================================
* step.sp   settling of a quarter-scale input step
* ==============================================================================
* The step comes 10 edge periods after the operating point, with a rise of a
* fiftieth of an edge period, and is judged from 10 edge periods after it.
* Power-up has a bench of its own (powerup.sp).
.include ../spice/core.sp
.include ../spice/wires.sp
.include ../spice/hagladder.sp
.include fixture.sp

* Gmin stepping from the start and the KLU solver. Plain Newton never
* converges on this circuit, so its 100 iterations were lost at every
* operating point, and KLU factors the extracted core faster than Sparse.
.options noopiter klu

.param step=1u t_step=5u t_rise=1n
iin 0 iin dc 0 ac 1 pwl(0 0 {t_step} 0 {t_step+t_rise} {step})

.control
.include trim.ctl

* step of a quarter of full scale
let step = $ib_a/16
let t_step = 10/$fe_hz
let t_rise = 1/(50*$fe_hz)
alterparam step = $&step
alterparam t_step = $&t_step
alterparam t_rise = $&t_rise
reset

let t_step = 10/$fe_hz
let t_stop = t_step + 40/$fe_hz
let t_settle = t_step + 10/$fe_hz
let t_max = 1/(50*$fe_hz)
let step = $ib_a/16
set t_step = "$&t_step"
set t_settle = "$&t_settle"
set step = "$&step"
* only the output current is kept, so a long record stays small
save vload#branch
tran $&t_max $&t_stop 0 $&t_max
let iout = i(vload)
set wr_singlescale
set wr_vecnames
wrdata step.txt iout
echo "t_step_s = $t_step" > meta.txt
echo "t_settle_s = $t_settle" >> meta.txt
echo "step_a = $step" >> meta.txt
.endc
.end
