* ==============================================================================
* fixture.sp   testbench fixture around hagladder
* ==============================================================================
* Supply, range and code come up together from vstart over tramp; benches
* without a power-up ramp leave vstart at vdd. The code pins take the trim
* search's code through alterparam. The input source is the bench's own and
* drives node iin.

.param code=32 vqin=0.7 vstart={vdd} tramp=1u
.param headroom_probe=0
.csparam headroom_probe={headroom_probe}
.param rng={fe_mhz > 10 ? 1 : 0}
.param b5={floor(code/32)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
vsupply vdd   0 dc {vdd}        pwl(0 {vstart}        {tramp} {vdd})
vrange  rng_s 0 dc {vdd*rng}    pwl(0 {vstart*rng}    {tramp} {vdd*rng})
vcode5  c5_s  0 dc {vdd*b5}     pwl(0 {vstart*b5}     {tramp} {vdd*b5})
vcode4  c4_s  0 dc {vdd*b4}     pwl(0 {vstart*b4}     {tramp} {vdd*b4})
vcode3  c3_s  0 dc {vdd*b3}     pwl(0 {vstart*b3}     {tramp} {vdd*b3})
vcode2  c2_s  0 dc {vdd*b2}     pwl(0 {vstart*b2}     {tramp} {vdd*b2})
vcode1  c1_s  0 dc {vdd*b1}     pwl(0 {vstart*b1}     {tramp} {vdd*b1})
vcode0  c0_s  0 dc {vdd*b0}     pwl(0 {vstart*b0}     {tramp} {vdd*b0})
rrange  rng_s range 1k
rcode5  c5_s  code5 1k
rcode4  c4_s  code4 1k
rcode3  c3_s  code3 1k
rcode2  c2_s  code2 1k
rcode1  c1_s  code1 1k
rcode0  c0_s  code0 1k

* reference current, 10 uA with a 1 MOhm shunt
iref  0 iref dc 10u pwl(0 {10u*vstart/vdd} {tramp} 10u)
rref  iref 0 1meg

* edge target in MHz, read back by the trim search
vfe   fe_ref 0 dc {fe_mhz}

* ------------------------------------------------------------------------------
* Source transconductor output impedance and diode load
* ------------------------------------------------------------------------------
rgm   iin vq 200k
cgm   iin vq 0.1p
vq    vq  0  dc {vqin}

xdut  iin iout iref code5 code4 code3 code2 code1 code0 range vdd 0 hagladder

vload iout out 0
xload out out 0 0 sky130_fd_pr__nfet_01v8 w=22.5 l=1.5 ad=6.525 as=6.525 pd=45.58 ps=45.58
