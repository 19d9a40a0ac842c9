hagladder core ac: trimmed AC response of the drawn core
* ==============================================================================
* core_ac.sp   trimmed AC response of the extracted core
* ==============================================================================
* The core comes from its extracted layout. The bias and the tuning DAC stay
* schematic around it, so the trim reaches the core through the same gate
* lines as in the filter. Source headroom is not printed, because its device
* probes do not survive extraction.
.include ../build/xschem/bias.spice
.include ../build/xschem/tune_dac.spice
.include ../spice/wires.sp
.include ../spice/hagladder.sp
.include fixture.sp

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
