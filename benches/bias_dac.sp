bias_dac block bench: tune_dac and bias over the tuning code
* ==============================================================================
* bias_dac.sp   tune_dac and bias swept over the tuning code
* ==============================================================================

.param code = 20
.param bit0 = {floor(code/1)  - 2*floor(code/2)}
.param bit1 = {floor(code/2)  - 2*floor(code/4)}
.param bit2 = {floor(code/4)  - 2*floor(code/8)}
.param bit3 = {floor(code/8)  - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}

* ------------------------------------------------------------------------------
* Unit slice of the core's PMOS sources
* ------------------------------------------------------------------------------
* n fingers of each device stand in for n unit slices in parallel, because the
* models bin on finger width and every finger sits at the same bias. Diffusion
* squares follow the cells' 0.29 um / W so the slice matches the bias master.
.subckt bd_slice d vbp vbpc vdd n=1
xmain   b vbp    vdd  vdd sky130_fd_pr__pfet_01v8_lvt L=2    W={10*n} nf={n} ad={2.9*n}  as={2.9*n}  pd={20.58*n} ps={20.58*n} nrd={0.029/n}  nrs={0.029/n}
xcasc   d vbpc   b    vdd sky130_fd_pr__pfet_01v8_lvt L=0.5  W={5*n}  nf={n} ad={1.45*n} as={1.45*n} pd={10.58*n} ps={10.58*n} nrd={0.058/n}  nrs={0.058/n}
.ends bd_slice

* ------------------------------------------------------------------------------
* Supplies, reference and code
* ------------------------------------------------------------------------------
* The cells have their own supply source so that power_mw counts them alone.
vsupply vdd  0 {vdd}
vload   vddl 0 {vdd}

iref    0 iref dc 10u
rref    iref 0 1meg

vcode0  drive0 0 {vdd*bit0}
vcode1  drive1 0 {vdd*bit1}
vcode2  drive2 0 {vdd*bit2}
vcode3  drive3 0 {vdd*bit3}
vcode4  drive4 0 {vdd*bit4}
vcode5  drive5 0 {vdd*bit5}
rcode0  drive0 code0 1k
rcode1  drive1 code1 1k
rcode2  drive2 code2 1k
rcode3  drive3 code3 1k
rcode4  drive4 code4 1k
rcode5  drive5 code5 1k

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
x1      iref code5 code4 code3 code2 code1 code0 itune_dac vdd 0 tune_dac
vitune  itune itune_dac 0
vrange  range 0 {vdd}
x2      itune range 0 vbp vbps vbpc vbpcs vbnc vdd 0 bias

* second DAC with its output forced, for the compliance sweep
iref3   0 iref3 dc 10u
rref3   iref3 0 1meg
x3      iref3 code5 code4 code3 code2 code1 code0 itune3 vddl 0 tune_dac
vforce  itune3 0 0.9

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* unit slice into a node held at 0.7 V
xunit   unit_drain vbp vbpc vddl bd_slice n=1
vunit   unit_drain 0 0.7

* One current divider of the core. Twenty slices feed a node device of ten
* 1.5 x 1 um units (0.2 V overdrive at 8 uA), and the fan returns the copy's
* current to that node, so the fan drain sits at the node voltage as it does
* in the core. The fan is 53 fingers of 0.625 um.
xfeed   node vbp vbpc vddl bd_slice n=20
xnode   node node 0  0 sky130_fd_pr__nfet_01v8_lvt L=1 W=15   nf=10 ad=4.35  as=4.35  pd=35.8  ps=35.8  nrd=0.01933 nrs=0.01933
xcopy   cs   node 0  0 sky130_fd_pr__nfet_01v8_lvt L=1 W=15   nf=10 ad=4.35  as=4.35  pd=35.8  ps=35.8  nrd=0.01933 nrs=0.01933
xfan    node vbnc cs 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=33.1 nf=53 ad=9.599 as=9.599 pd=87.4  ps=87.4  nrd=0.00876 nrs=0.00876

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------
.control
setplot new
set results = $curplot
let itune_ua    = vector(64)*0
let iunit_ua    = vector(64)*0
let iref_ua     = vector(64)*0
let main_margin = vector(64)*0
let copy_margin = vector(64)*0
let fan_margin  = vector(64)*0
let compliance  = vector(2)*0
let vbp20       = 0
let vbpc20      = 0
let vbnc20      = 0
let itune20     = 0
let node20      = 0
let cs20        = 0
let headroom20  = 0
let power20     = 0
let failed      = 0

* operating point at every code
set code = 0
while $code < 64
  alterparam code = $code
  reset
  setplot $results
  op
  strcmp same $curplot $results
  if $same = 0
    echo "bias_dac: operating point failed at code $code"
    let {$results}.failed = {$results}.failed + 1
  else
    * rref takes 1 uA for each volt on the iref pin
    let {$results}.itune_ua[$code]    = i(vitune)*1e6
    let {$results}.iunit_ua[$code]    = i(vunit)*1e6
    let {$results}.iref_ua[$code]     = 10 - v(iref)
    let {$results}.main_margin[$code] = v(vddl) - v(xunit.b) - @m.xunit.xmain.msky130_fd_pr__pfet_01v8_lvt[vdsat]
    let {$results}.copy_margin[$code] = v(cs) - @m.xcopy.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    let {$results}.fan_margin[$code]  = v(node) - v(cs) - @m.xfan.msky130_fd_pr__nfet_01v8_lvt[vdsat]
    if $code = 20
      let {$results}.vbp20      = v(vbp)
      let {$results}.vbpc20     = v(vbpc)
      let {$results}.vbnc20     = v(vbnc)
      let {$results}.itune20    = v(itune)
      let {$results}.node20     = v(node)
      let {$results}.cs20       = v(cs)
      let {$results}.headroom20 = v(vdd) - v(xunit.b) + @m.xunit.xcasc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
      let {$results}.power20    = -i(vsupply)*v(vdd)*1e3
    end
  end
  let next = $code + 1
  set code = "$&next"
end

* itune against the delivered reference, itune pin from 0.6 to 1.2 V
set index = 0
foreach sweep_code 20 63
  alterparam code = $sweep_code
  reset
  setplot $results
  dc vforce 0.6 1.2 0.05
  strcmp same $curplot $results
  if $same = 0
    echo "bias_dac: compliance sweep failed at code $sweep_code"
    let {$results}.failed = {$results}.failed + 1
  else
    let ideal = (24 + $sweep_code)*(10 - v(iref3))/20
    let error = abs(-i(vforce)*1e6/ideal - 1)*100
    let {$results}.compliance[$index] = maximum(error)
  end
  set index = 1
end

* figures
setplot $results
echo "failed_runs = $&failed"
if failed > 0
  echo "bias_dac: figures withheld, failed analyses $&failed"
else
  let lsb        = (itune_ua[63] - itune_ua[0])/63
  let dnl        = (itune_ua[1,63] - itune_ua[0,62])/lsb - 1
  let inl        = (itune_ua - itune_ua[0])/lsb - vector(64)
  let dnl_worst  = maximum(abs(dnl))
  let dnl_low    = minimum(dnl)
  let inl_worst  = maximum(abs(inl))
  let main_worst = minimum(main_margin)
  let copy_worst = minimum(copy_margin)
  let fan_worst  = minimum(fan_margin)
  let gain_error = (itune_ua[20]/(44*iref_ua[20]/20) - 1)*100
  let dac_error  = maximum(compliance)
  let itune0     = itune_ua[0]
  let itune20ua  = itune_ua[20]
  let itune63    = itune_ua[63]
  let iunit0     = iunit_ua[0]
  let iunit20    = iunit_ua[20]
  let iunit63    = iunit_ua[63]
  let iref20     = iref_ua[20]
  echo "itune_code0_ua = $&itune0"
  echo "itune_code20_ua = $&itune20ua"
  echo "itune_code63_ua = $&itune63"
  echo "iref_pin_ua = $&iref20"
  echo "itune_gain_err_pct = $&gain_error"
  echo "itune_compliance_err_pct = $&dac_error"
  echo "dnl_lsb = $&dnl_worst"
  echo "dnl_min_lsb = $&dnl_low"
  echo "inl_lsb = $&inl_worst"
  echo "iunit_code0_ua = $&iunit0"
  echo "iunit_code20_ua = $&iunit20"
  echo "iunit_code63_ua = $&iunit63"
  echo "main_margin_v = $&main_worst"
  echo "casc_headroom_v = $&headroom20"
  echo "vbp_v = $&vbp20"
  echo "vbpc_v = $&vbpc20"
  echo "vbnc_v = $&vbnc20"
  echo "itune_pin_v = $&itune20"
  echo "divider_node_v = $&node20"
  echo "divider_cs_v = $&cs20"
  echo "copy_margin_v = $&copy_worst"
  echo "fan_margin_v = $&fan_worst"
  echo "power_mw = $&power20"
end
.endc

.end
