* ==============================================================================
* fixture.sp   testbench fixture around hagladder
* ==============================================================================
* Supply, range, width and code come up together from vstart over tramp; benches
* without a power-up ramp leave vstart at vdd. The width and code pins take the
* trim search's width level (0 to 3) and code through alterparam. The input
* source is the bench's own and drives node iin.

.param code=32 vqin=0.7 vstart={vdd} tramp=1u
.param rng={fe_mhz > 10 ? 1 : 0} width=2
.param w1={floor(width/2)}
.param w0={width-2*floor(width/2)}
.param fst=0 rshunt=1meg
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
vwidth1 w1_s  0 dc {vdd*w1}     pwl(0 {vstart*w1}     {tramp} {vdd*w1})
vwidth0 w0_s  0 dc {vdd*w0}     pwl(0 {vstart*w0}     {tramp} {vdd*w0})
vcode5  c5_s  0 dc {vdd*b5}     pwl(0 {vstart*b5}     {tramp} {vdd*b5})
vcode4  c4_s  0 dc {vdd*b4}     pwl(0 {vstart*b4}     {tramp} {vdd*b4})
vcode3  c3_s  0 dc {vdd*b3}     pwl(0 {vstart*b3}     {tramp} {vdd*b3})
vcode2  c2_s  0 dc {vdd*b2}     pwl(0 {vstart*b2}     {tramp} {vdd*b2})
vcode1  c1_s  0 dc {vdd*b1}     pwl(0 {vstart*b1}     {tramp} {vdd*b1})
vcode0  c0_s  0 dc {vdd*b0}     pwl(0 {vstart*b0}     {tramp} {vdd*b0})
vfast   fst_s 0 dc {vdd*fst}    pwl(0 {vstart*fst}    {tramp} {vdd*fst})
rrange  rng_s range 1k
rwidth1 w1_s  width1 1k
rwidth0 w0_s  width0 1k
rcode5  c5_s  code5 1k
rcode4  c4_s  code4 1k
rcode3  c3_s  code3 1k
rcode2  c2_s  code2 1k
rcode1  c1_s  code1 1k
rcode0  c0_s  code0 1k
rfast   fst_s fast  1k

* reference current, 10 uA with a shunt to vss, 1 MOhm unless a corner sets rshunt
iref  0 iref dc 10u pwl(0 {10u*vstart/vdd} {tramp} 10u)
rref  iref 0 {rshunt}

* edge target in MHz, read back by the trim search
vfe   fe_ref 0 dc {fe_mhz}

* ------------------------------------------------------------------------------
* Source transconductor output impedance and diode load
* ------------------------------------------------------------------------------
rgm   iin vq 200k
cgm   iin vq 0.1p
vq    vq  0  dc {vqin}

xdut  iin iout iref code5 code4 code3 code2 code1 code0 range width1 width0 vdd 0 fast hagladder

vload iout out 0
xload out out 0 0 sky130_fd_pr__nfet_01v8 w=28 l=1.5 ad=8.12 as=8.12 pd=56.58 ps=56.58

* ------------------------------------------------------------------------------
* Bias sense replicas
* ------------------------------------------------------------------------------
* Device probes do not reach into an extracted core, so the bench copies node
* voltages onto replicas of its own. One replica of each size of INT1's diode
* units (0.4, 0.6 and one unit), each with its switch, reads I_B from
* INT1's node, and one always-on source slice (nsrc = 2) at each node's
* voltage reads that node's headroom. The copies are buffered, so nothing
* loads the filter. The headroom slices take their supply from a copy of vdd,
* ripple and all, so that their 0.19 mA is not counted in the filter's power.
eibg  ib_g   0 iin 0 1
eibd  ib_dd  0 iin 0 1
vibs  ib_dd  ib_d 0
vibq  ib_dd  ib_q 0
vibf  ib_dd  ib_f 0
xibs  ib_d ib_g ib_s1 0 sky130_fd_pr__nfet_01v8_lvt w=1.12 l=1.5  ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xibsw ib_s1 vdd 0     0 sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
xibq  ib_q ib_g ib_s2 0 sky130_fd_pr__nfet_01v8_lvt w=1.68 l=1.5  ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xibqw ib_s2 vdd 0     0 sky130_fd_pr__nfet_01v8     w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58
xibm  ib_f ib_g ib_s3 0 sky130_fd_pr__nfet_01v8_lvt w=2.8  l=1.5  ad=0.812 as=0.812 pd=6.18 ps=6.18
xibw3 ib_s3 vdd 0     0 sky130_fd_pr__nfet_01v8     w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

.subckt head_slice node vbp vbpc vdd
xmain mid  vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2   ad=5.8  as=5.8  pd=40.58 ps=40.58
xcasc node vbpc mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58
.ends head_slice

ehead vhead  0 vdd            0 1
ehiin hd_iin 0 iin            0 1
ehn2  hd_n2  0 xdut.xcore.n2  0 1
ehn3  hd_n3  0 xdut.xcore.n3  0 1
ehn4  hd_n4  0 xdut.xcore.n4  0 1
ehn5  hd_n5  0 xdut.xcore.n5  0 1
ehs1  hd_s1  0 xdut.xcore.s1  0 1
ehs3  hd_s3  0 xdut.xcore.s3  0 1
ehs5  hd_s5  0 xdut.xcore.s5  0 1
ehout hd_out 0 iout           0 1
xhiin hd_iin xdut.vbp xdut.vbpc vhead head_slice
xhn2  hd_n2  xdut.vbp xdut.vbpc vhead head_slice
xhn3  hd_n3  xdut.vbp xdut.vbpc vhead head_slice
xhn4  hd_n4  xdut.vbp xdut.vbpc vhead head_slice
xhn5  hd_n5  xdut.vbp xdut.vbpc vhead head_slice
xhs1  hd_s1  xdut.vbp xdut.vbpc vhead head_slice
xhs3  hd_s3  xdut.vbp xdut.vbpc vhead head_slice
xhs5  hd_s5  xdut.vbp xdut.vbpc vhead head_slice
xhout hd_out xdut.vbp xdut.vbpc vhead head_slice
