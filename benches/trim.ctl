* ==============================================================================
* trim.ctl   6-bit trim search, shared by every bench's control section
* ==============================================================================
* Successive approximation on the -3 dB edge over 1.0884, then the nearer of
* the two neighbouring codes. Scalars live in shell variables, because every
* analysis opens a new plot. A measure that fails ends the run with no
* figure, so an old value can never stand in.

op
let target = v(fe_ref)*1e6
let vdd_v = v(vdd)
set vdd_v = "$&vdd_v"
set fe_hz = "$&target"
let f_start = target/200
let f_stop = target*3
set f_start = "$&f_start"
set f_stop = "$&f_stop"
* width: wide first. A wide code of 12 or less marks a corner faster than
* typical, where the search runs again with wide low. That draws about
* twice the current for the same gm and raises the dynamic range, and it
* stays out of the typical corner's power budget and the slow corners'
* headroom.
set wide = 1
repeat 2
  set code_lo = 0
  set bit = 32
  set step = 0

  repeat 8
    let step = $step + 1
    set step = "$&step"

    * trial code
    if $step <= 6
      let trial = $code_lo + $bit
    else
      let trial = $code_lo + $step - 7
    end
    if trial > 63
      let trial = 63
    end
    set trial = "$&trial"

    * code pins by alter, so the search needs no re-parse
    let level = 0
    let weight = 32
    foreach pin 5 4 3 2 1 0
      let level = $vdd_v*(floor($trial/weight) - 2*floor($trial/(2*weight)))
      alter vcode$pin dc = $&level
      let weight = weight/2
    end

    * quiescent input, then the edge
    op
    let vq_now = v(iin)
    alter vq dc = $&vq_now
    ac dec 40 $f_start $f_stop
    let gain = db(i(vload)) - db(i(vload)[0])
    let f3 = 0
    meas ac f3 when gain=-3 fall=1
    if f3 = 0
      echo "trim search failed: no -3 dB point at code $trial"
      quit 1
    end
    let edge_error = f3/1.0884 - $fe_hz

    * keep the bit, or note a neighbour
    if $step <= 6
      if edge_error < 0
        set code_lo = $trial
      end
      let bit = $bit/2
      set bit = "$&bit"
    end
    if $step = 7
      let error_lo = abs(edge_error)
      set error_lo = "$&error_lo"
    end
    if $step = 8
      let error_hi = abs(edge_error)
      set error_hi = "$&error_hi"
      set code_hi = $trial
    end
  end

  * nearer neighbour
  let code = $code_lo
  if $error_hi < $error_lo
    let code = $code_hi
  end
  set code = "$&code"
  if $wide = 0
    break
  end
  if $code > 12
    break
  end
  set wide = 0
  alter vwide dc = 0
end

* trimmed code and width, left set up for the bench
alterparam code = $code
alterparam wid = $wide
reset
op
let vq_now = v(iin)
set vq_now = "$&vq_now"
alterparam vqin = $vq_now
reset

* trimmed bias, read from INT1, and source headroom
op
let range_on = floor(v(range)/$vdd_v + 0.5)
let wide_on = floor(v(wide)/$vdd_v + 0.5)
let ib = i(vibs)*(1 + wide_on)/2 + i(vibf)*(5*range_on + 4*range_on*wide_on)
let out_ratio = i(vload)/ib
set ib_a = "$&ib"
echo "code = $code"
echo "wide = $wide"
let ib_ua = ib*1e6
echo "ib_ua = $&ib_ua"
echo "out_ratio = $&out_ratio"
.include headroom.ctl
