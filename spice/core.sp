* ==============================================================================
* core.sp   five integrators, three splitters and the capacitor array
* ==============================================================================
* Every link is a plain NMOS sink of the source block's stored state, so S1,
* INT3, INT4 and S5 hold their states inverted. Unused copies of S1 and INT3
* are parked on vdd, because the cells are shared and a copy cannot be left
* floating on a live gate.

.subckt core iin iout vbp vbps vbpc vbpcs vbnc range vdd vss
+ n2loss=40 n3loss=40 n4loss=40

* ------------------------------------------------------------------------------
* Integrators
* ------------------------------------------------------------------------------
* nsrc: DC that the node's sources supply, in units of I_B
xint1 iin s1        vbp vbps vbpc vbpcs      range vdd vss lossy_int    nsrc={2+3/53}
xint2 n2 iin n3     vbp vbps vbpc vbpcs vbnc range vdd vss lossless_int nsrc={2+1/n2loss} nloss={n2loss}
xint3 n3 s3 vdd    vbp vbps vbpc vbpcs vbnc range vdd vss lossless_int nsrc={2+1/n3loss} nloss={n3loss}
xint4 n4 n3 n5     vbp vbps vbpc vbpcs vbnc range vdd vss lossless_int nsrc={2+1/n4loss} nloss={n4loss}
xint5 n5 s5        vbp vbps vbpc vbpcs      range vdd vss lossy_int    nsrc={2+8/53}

* ------------------------------------------------------------------------------
* Splitters
* ------------------------------------------------------------------------------
*         x  o1 o2  k1 k2  k3  k4
xs1       s1 n2 vdd s3 vdd vdd vdd vbp vbps vbpc vbpcs vbnc range vdd vss splitter
+ nsrc={2+3/53}      m1=1 m2=1 m3=1 m4=1 ntot=30
xs3       s3 n2 n4  s1 iin  s5  n5  vbp vbps vbpc vbpcs vbnc range vdd vss splitter
+ nsrc={2+1/30+1/11} m1=3 m2=3 m3=8 m4=8 ntot=53
xs5       s5 n4 iout s3 vdd vdd vdd vbp vbps vbpc vbpcs vbnc range vdd vss splitter
+ nsrc={2+8/53}      m1=1 m2=1 m3=1 m4=1 ntot=11

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* The load node is built like a core node: a cascoded source of 2 I_B, from
* which S5's copy of its inverted state sinks I_B - V5, so the load takes
* I_B + V5 through the same stack as every node and no uncascoded drain sees vdd.
xout  iout vbp vbps vbpc vbpcs range vdd vss output_source nsrc=2

* ------------------------------------------------------------------------------
* Capacitor array
* ------------------------------------------------------------------------------
* 206 fF units of 10 x 10 um; C = g gm / (2 pi fe) less about 0.5 pF of node parasitics
xc1 iin vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=33
xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=32
xc3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=58
xc4 n4 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=28
xc5 n5 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=34

xwires iin n2 n3 n4 n5 s1 s3 s5 iout vss core_wires
.ends core
