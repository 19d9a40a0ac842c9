hagladder ac: trimmed AC response
* ==============================================================================
* ac.sp   trimmed AC response of the whole filter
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

* response, 1/1000 to 20 times the edge
let f_low = $fe_hz/1000
let f_high = $fe_hz*20
ac dec 100 $&f_low $&f_high
let h = i(vload)
set wr_singlescale
set wr_vecnames
wrdata ac.txt h
echo "fe_hz = $fe_hz" > meta.txt
.endc
.end
