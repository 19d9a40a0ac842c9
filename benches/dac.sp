hagladder dac: tuning DAC output over every code
* ==============================================================================
* dac.sp   tuning DAC output over every code
* ==============================================================================
* The DAC comes from its extracted layout and sinks from the schematic bias
* master that it feeds in the filter, so its output sits at the master's
* diode voltage at every code.
.include ../build/xschem/bias.spice

* ------------------------------------------------------------------------------
* Supply, reference and code
* ------------------------------------------------------------------------------
vsupply vdd    0 {vdd}
vrange  range  0 {vdd}

* reference current, 10 uA with a 1 MOhm shunt
iref    0 iref dc 10u
rref    iref 0 1meg

vcode5  drive5 0 0
vcode4  drive4 0 0
vcode3  drive3 0 0
vcode2  drive2 0 0
vcode1  drive1 0 0
vcode0  drive0 0 0
rcode5  drive5 code5 1k
rcode4  drive4 code4 1k
rcode3  drive3 code3 1k
rcode2  drive2 code2 1k
rcode1  drive1 code1 1k
rcode0  drive0 code0 1k

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
xdac    iref code5 code4 code3 code2 code1 code0 itune_dac vdd 0 tune_dac
vitune  itune itune_dac 0
xbias   itune range 0 vbp vbps vbpc vbpcs vbnc vdd 0 bias

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------
.control
op
let vdd_v = v(vdd)
set vdd_v = "$&vdd_v"

setplot new
set results = $curplot
let code  = vector(64)
let itune = vector(64)*0
let failed = 0

set code = 0
while $code < 64
  * code pins by alter, so the sweep keeps its mismatch sample
  let weight = 32
  foreach pin 5 4 3 2 1 0
    let level = $vdd_v*(floor($code/weight) - 2*floor($code/(2*weight)))
    alter vcode$pin dc = $&level
    let weight = weight/2
  end

  setplot $results
  op
  strcmp same $curplot $results
  if $same = 0
    echo "dac: operating point failed at code $code"
    let {$results}.failed = {$results}.failed + 1
  else
    let {$results}.itune[$code] = i(vitune)
  end
  let next = $code + 1
  set code = "$&next"
end

setplot $results
if failed > 0
  echo "dac: no record, $&failed operating points failed"
else
  setscale code
  set wr_singlescale
  set wr_vecnames
  wrdata dac.txt itune
end
.endc
.end
