hagladder power: supply power at the trimmed code
* ==============================================================================
* power.sp   idle supply power at the trimmed code
* ==============================================================================
* Taken from a transient, because a failed operating point would pass
* silently as a transient one.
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

* 20 edge periods, the second half measured
let t_stop = 20/$fe_hz
let t_step = t_stop/2000
let t_start = t_stop/2
set t_start = "$&t_start"
* only the supply current is kept, so the record stays small
save vsupply#branch
tran $&t_step $&t_stop
let ivdd = i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata power.txt ivdd
echo "vdd_v = $vdd_v" > meta.txt
echo "t_start_s = $t_start" >> meta.txt
.endc
.end
