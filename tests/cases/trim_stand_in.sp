* ==============================================================================
* trim_stand_in.sp   one-pole stand-in for the filter under trim.ctl
* ==============================================================================
* The pins, sources and replica slices carry the names that trim.ctl and
* headroom.ctl read. The pole sits at scale x (24 + code) x the width level's
* units (0.4, 0.6, 1.0, 1.4), in Hz. The deck that includes this file sets
* vdd, fe_mhz and scale.

.param code=32 vqin=0.7 width=2
.param rng={fe_mhz > 10 ? 1 : 0}
.param w1={floor(width/2)}
.param w0={width-2*floor(width/2)}
.param b5={floor(code/32)}
.param b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}

* ------------------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------------------
vsupply vdd    0 dc {vdd}
vrange  range  0 dc {vdd*rng}
vwidth1 width1 0 dc {vdd*w1}
vwidth0 width0 0 dc {vdd*w0}
vcode5  code5  0 dc {vdd*b5}
vcode4  code4  0 dc {vdd*b4}
vcode3  code3  0 dc {vdd*b3}
vcode2  code2  0 dc {vdd*b2}
vcode1  code1  0 dc {vdd*b1}
vcode0  code0  0 dc {vdd*b0}
vfe     fe_ref 0 dc {fe_mhz}

* ------------------------------------------------------------------------------
* Input, pole and load
* ------------------------------------------------------------------------------
iin    0 iin dc 0 ac 1
rin    iin vq 1k
vq     vq 0 dc {vqin}
gdrive 0 pole iin vq 1m
cpole  pole 0 1n
bpole  pole 0 i = v(pole)*2*pi*1n*{scale}
+ *(24 + (32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/{vdd})
+ *(0.4 + (0.2*v(width0) + 0.6*v(width1))/{vdd} + 0.2*v(width0)*v(width1)/({vdd}*{vdd}))
gout   out 0 pole 0 1m
vload  out 0 0

* ------------------------------------------------------------------------------
* Bias sense and replica slices
* ------------------------------------------------------------------------------
vibs ibs 0 0
vibq ibq 0 0
vibf ibf 0 0
iibs 0 ibs dc 1u
iibq 0 ibq dc 1u
iibf 0 ibf dc 1u

.model plvt pmos level=1 vto=-0.4 kp=100u

.subckt sky130_fd_pr__pfet_01v8_lvt d g s b
msky130_fd_pr__pfet_01v8_lvt d g s b plvt w=10u l=1u
.ends sky130_fd_pr__pfet_01v8_lvt

.subckt head_slice node vbp vbpc vdd
xmain mid  vbp  vdd vdd sky130_fd_pr__pfet_01v8_lvt
xcasc node vbpc mid vdd sky130_fd_pr__pfet_01v8_lvt
.ends head_slice

vbp   vbp  0 dc 1.2
vbpc  vbpc 0 dc 0.8
vnode hd   0 dc 0.3
xhiin hd vbp vbpc vdd head_slice
xhn2  hd vbp vbpc vdd head_slice
xhn3  hd vbp vbpc vdd head_slice
xhn4  hd vbp vbpc vdd head_slice
xhn5  hd vbp vbpc vdd head_slice
xhs1  hd vbp vbpc vdd head_slice
xhs3  hd vbp vbpc vdd head_slice
xhs5  hd vbp vbpc vdd head_slice
xhout hd vbp vbpc vdd head_slice
