hagladder tuning: edge over every code at the trimmed width
* ==============================================================================
* tuning.sp   response at every trim code, trimmed width
* ==============================================================================
.include ../spice/core.sp
.include ../spice/wires.sp
.include ../spice/hagladder.sp
.include fixture.sp

iin 0 iin dc 0 ac 1

.control
.include trim.ctl

* sweep limits, from the trim search's lowest frequency to past the top code
let f_low = $fe_hz/200
let f_high = $fe_hz*6
set f_low = "$&f_low"
set f_high = "$&f_high"

* Each code's response is copied into the plot of code 0, which shares its
* frequencies, and the code's own plots are destroyed. Keeping 64 plots of
* the extracted core would take over a gigabyte.
set columns = ( )
set code_now = 0
repeat 64

  * code pins by alter, as in the trim search
  let weight = 32
  foreach pin 5 4 3 2 1 0
    let level = $vdd_v*(floor($code_now/weight) - 2*floor($code_now/(2*weight)))
    alter vcode$pin dc = $&level
    let weight = weight/2
  end

  * quiescent input, then the response
  op
  set op_plot = $curplot
  let vq_now = v(iin)
  alter vq dc = $&vq_now
  ac dec 200 $f_low $f_high
  let h = i(vload)
  set sweep_plot = $curplot

  * response into the plot of code 0
  if $code_now = 0
    set base_plot = $curplot
  end
  setplot $base_plot
  let h$code_now = {$sweep_plot}.h
  set columns = ( $columns h$code_now )
  destroy $op_plot
  if $code_now > 0
    destroy $sweep_plot
  end

  let next = $code_now + 1
  set code_now = "$&next"
end

setplot $base_plot
set wr_singlescale
set wr_vecnames
wrdata tuning.txt $columns
echo "fe_hz = $fe_hz" > meta.txt
echo "code = $code" >> meta.txt
echo "width = $level" >> meta.txt
.endc
.end
