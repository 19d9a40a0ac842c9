hagladder code_step: bias settling after a code step
* ==============================================================================
* code_step.sp   output bias and bias lines after a code step, 32 to 16
* ==============================================================================
* The code pins step as real edges through 1 kOhm, 2 us after the operating
* point and again 30 us later. No input signal flows, so the output is the
* filter's bias current. fast is high unless fst=0 is given.
.include ../spice/core.sp
.include ../spice/wires.sp
.include ../spice/hagladder.sp

.param rng={fe_mhz > 10 ? 1 : 0}
.param fst=1
.param t_down=2u t_up=32u t_edge=1n
.csparam range_now={rng}

* ------------------------------------------------------------------------------
* Supply, controls and reference, as in fixture.sp
* ------------------------------------------------------------------------------
vsupply vdd   0 dc {vdd}
vrange  rng_s 0 dc {vdd*rng}
vwidth1 w1_s  0 dc {vdd}
vwidth0 w0_s  0 dc 0
vcode5  c5_s  0 dc {vdd} pwl(0 {vdd} {t_down} {vdd} {t_down+t_edge} 0     {t_up} 0     {t_up+t_edge} {vdd})
vcode4  c4_s  0 dc 0     pwl(0 0     {t_down} 0     {t_down+t_edge} {vdd} {t_up} {vdd} {t_up+t_edge} 0)
vcode3  c3_s  0 dc 0
vcode2  c2_s  0 dc 0
vcode1  c1_s  0 dc 0
vcode0  c0_s  0 dc 0
vfast   fst_s 0 dc {vdd*fst}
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

iref  0 iref dc 10u
rref  iref 0 1meg

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------
rgm   iin vq 200k
cgm   iin vq 0.1p
vq    vq  0  dc 0.7

xdut  iin iout iref code5 code4 code3 code2 code1 code0 range width1 width0 vdd 0 fast hagladder

vload iout out 0
xload out out 0 0 sky130_fd_pr__nfet_01v8 w=28 l=1.5 ad=8.12 as=8.12 pd=56.58 ps=56.58

* ------------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------------
.control
* the source's quiescent voltage at code 32, so no DC current enters iin
op
let vq_now = v(iin)
alter vq dc = $&vq_now

save vload#branch xdut.vbp xdut.vbps xdut.vbpc xdut.vbpcs xdut.vbnc
tran 10n 62u 0 10n
let iout = i(vload)
let vbp = v(xdut.vbp)
let vbps = v(xdut.vbps)
let vbpc = v(xdut.vbpc)
let vbpcs = v(xdut.vbpcs)
let vbnc = v(xdut.vbnc)
set wr_singlescale
set wr_vecnames
wrdata code_step.txt iout vbp vbps vbpc vbpcs vbnc
echo "range_bit = $&range_now" > meta.txt
echo "t_down_s = 2e-06" >> meta.txt
echo "t_up_s = 32e-06" >> meta.txt
echo "t_end_s = 62e-06" >> meta.txt
.endc
.end
