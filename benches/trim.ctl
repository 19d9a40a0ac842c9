* ==============================================================================
* trim.ctl   width and 6-bit trim search, shared by every bench
* ==============================================================================
* The width level (width1, width0) is set first, then the code by successive
* approximation on the -3 dB edge over 1.0884 and the nearer of the two
* neighbouring codes. A level is kept when codes 8 and 48 bracket the target
* and the landed code leaves 0.1 V of source headroom. Scalars live in shell
* variables, because every analysis opens a new plot. The phase is 1 while
* code 48 is tried, 2 for code 8 and 3 for the search. A measure that fails
* ends the run with no figure, so an old value can never stand in.

op
let target = v(fe_ref)*1e6
let vdd_v = v(vdd)
set vdd_v = "$&vdd_v"
set fe_hz = "$&target"
let f_start = target/20
let f_stop = target*3
set f_start = "$&f_start"
set f_stop = "$&f_stop"
let range_on = floor(v(range)/$vdd_v + 0.5)
set range_on = "$&range_on"

* starting level and direction
* At 2 MHz the search starts at the narrowest level and only widens, because
* dynamic range rises with current at a fixed edge. At 20 MHz it starts at
* level 2 (ten units), which holds power at tt, and moves only where that
* level misses the code window or the headroom.
if $range_on = 1
  set level = 2
  set direction = 0
else
  set level = 0
  set direction = 1
end
set phase = 1
set trials = 0
set saved_level = -1
set saved_code = 0
set step = 1
set code_lo = 0
set bit = 32

while 1 = 1

  * width pins of the level
  let pin_hi = $vdd_v*floor($level/2)
  let pin_lo = $vdd_v*($level - 2*floor($level/2))
  alter vwidth1 dc = $&pin_hi
  alter vwidth0 dc = $&pin_lo

  * trial code
  if $phase = 1
    let trial = 48
  end
  if $phase = 2
    let trial = 8
  end
  if $phase = 3
    if $step <= 6
      let trial = $code_lo + $bit
    else
      let trial = $code_lo + $step - 7
    end
    if trial > 63
      let trial = 63
    end
  end
  set trial = "$&trial"

  * code pins by alter, so the search needs no re-parse
  let weight = 32
  foreach pin 5 4 3 2 1 0
    let pin_level = $vdd_v*(floor($trial/weight) - 2*floor($trial/(2*weight)))
    alter vcode$pin dc = $&pin_level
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
    echo "trim search failed: no -3 dB point at width $level, code $trial"
    quit 1
  end
  let edge_error = f3/1.0884 - $fe_hz
  let trials = $trials + 1
  set trials = "$&trials"

  * code 48 short of the target: the level is too narrow. While the search
  * widens with no level saved, code 8 past the target would change nothing,
  * so its trial is skipped.
  if $phase = 1
    set phase = 2
    if $direction = 1
      if $saved_level < 0
        set phase = 3
      end
    end
    if edge_error < 0
      set phase = 3
      if $level < 3
        if $direction >= 0
          let next = $level + 1
          set level = "$&next"
          set direction = 1
          set phase = 1
        end
      end
    end
    set code_lo = 0
    set bit = 32
    set step = 1
    continue
  end

  * code 8 past the target: the level is too wide. After a widening for
  * headroom, the narrower level's code is kept, because its headroom is then
  * the best that the code window allows.
  if $phase = 2
    set phase = 3
    if edge_error > 0
      if $level > 0
        if $direction <= 0
          let next = $level - 1
          set level = "$&next"
          set direction = -1
          set phase = 1
        end
      end
      if $saved_level >= 0
        set level = $saved_level
        set code = $saved_code
        break
      end
    end
    continue
  end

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
  let step = $step + 1
  set step = "$&step"
  if $step <= 8
    continue
  end

  * nearer neighbour
  let code = $code_lo
  if $error_hi < $error_lo
    let code = $code_hi
  end
  set code = "$&code"

  * headroom at the landed code; short of 0.1 V, the next wider level
  let weight = 32
  foreach pin 5 4 3 2 1 0
    let pin_level = $vdd_v*(floor($code/weight) - 2*floor($code/(2*weight)))
    alter vcode$pin dc = $&pin_level
    let weight = weight/2
  end
  op
  .include headroom.ctl
  set headroom_now = "$&headroom"
  if $headroom_now < 0.1
    if $level < 3
      if $direction >= 0
        set saved_level = $level
        set saved_code = $code
        let next = $level + 1
        set level = "$&next"
        set direction = 1
        set phase = 1
        continue
      end
    end
  end
  break
end

* trimmed width and code, left set up for the bench
alterparam code = $code
alterparam width = $level
reset
op
let vq_now = v(iin)
set vq_now = "$&vq_now"
alterparam vqin = $vq_now
reset

* trimmed bias, read from INT1, and source headroom
op
let width_hi = floor(v(width1)/$vdd_v + 0.5)
let width_lo = floor(v(width0)/$vdd_v + 0.5)
let on_a = 1 - width_lo*(1 - width_hi)
let on_q = 1 - (1 - width_lo)*(1 - width_hi)
let on_p = width_lo*width_hi
let ib = i(vibs)*(on_a + on_p) + i(vibq)*on_q + i(vibf)*$range_on*(5 + 2*width_lo + 4*width_hi)
let out_ratio = i(vload)/ib
set ib_a = "$&ib"
echo "code = $code"
echo "width = $level"
echo "trim_trials = $trials"
let ib_ua = ib*1e6
echo "ib_ua = $&ib_ua"
echo "out_ratio = $&out_ratio"
.include headroom.ctl
echo "headroom_v = $&headroom"
