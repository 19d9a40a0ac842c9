* ==============================================================================
* core.sp   five integrators, three splitters and the capacitor array
* ==============================================================================
* Every link is a plain NMOS sink of the source block's stored state, so S1,
* INT3, INT4 and S5 hold their states inverted. Unused copies of S1 and INT3
* are parked on vdd, because the cells are shared and a copy cannot be left
* floating on a live gate. Unused k outputs of S1 and S5 join their own rest
* node, so that every fan finger that does not feed a node drains at the
* nodes' voltage; mrest counts the fingers on the rest node.

.subckt core iin iout vbp vbps vbpc vbpcs vbnc range width1 width0 vdd vss
+ n2fan=7 n3fan=7 n4fan=7

* ------------------------------------------------------------------------------
* Integrators
* ------------------------------------------------------------------------------
* nsrc: DC that the node's sources supply, in units of I_B
xint1 iin s1        vbp vbps vbpc vbpcs      range width1 width0 vdd vss lossy_int    nsrc={2+3/53}
xint2 n2 iin n3     vbp vbps vbpc vbpcs vbnc range width1 width0 vdd vss lossless_int nsrc={2+0.44/n2fan} nfan={n2fan}
xint3 n3 s3 vdd    vbp vbps vbpc vbpcs vbnc range width1 width0 vdd vss lossless_int nsrc={2+0.44/n3fan} nfan={n3fan}
xint4 n4 n3 n5     vbp vbps vbpc vbpcs vbnc range width1 width0 vdd vss lossless_int nsrc={2+0.44/n4fan} nfan={n4fan}
xint5 n5 s5        vbp vbps vbpc vbpcs      range width1 width0 vdd vss lossy_int    nsrc={2+8/53}

* ------------------------------------------------------------------------------
* Splitters
* ------------------------------------------------------------------------------
* h2 takes the off units' sources of o2: vdd where o2 drains into a node or
* vdd, and S5's output node outc, which sits low enough that a source at vdd
* would conduct backwards into it.
*         x  o1 o2   k1 k2  k3  k4  rest h2
xs1       s1 n2 vdd  s3 r1  r1  r1  r1   vdd  vbp vbps vbpc vbpcs vbnc range width1 width0 vdd vss splitter
+ nsrc={2+3/53}      m1=1 m2=1 m3=1 m4=1 ntot=30 mrest=29
xs3       s3 n2 n4   s1 iin s5  n5  r3   vdd  vbp vbps vbpc vbpcs vbnc range width1 width0 vdd vss splitter
+ nsrc={2+1/30+1/11} m1=3 m2=3 m3=8 m4=8 ntot=53 mrest=31
xs5       s5 n4 outc s3 r5  r5  r5  r5   outc vbp vbps vbpc vbpcs vbnc range width1 width0 vdd vss splitter
+ nsrc={2+8/53} w2=2 m1=1 m2=1 m3=1 m4=1 ntot=11 mrest=10

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------
* The load node is built like a core node: a cascoded source of 3 I_B, from
* which S5's double copy of its inverted state sinks 2 (I_B - V5), so the load
* takes I_B + 2 V5 through the same stack as every node and no uncascoded
* drain sees vdd. The copy drains through a common-gate device on vbnc, so
* the load's diode voltage never sets its current. The passband gain of one
* halves what the output stage adds referred to the input, for one I_B more.
xout  iout outc vbp vbps vbpc vbpcs vbnc range vdd vss output_source nsrc=3

* ------------------------------------------------------------------------------
* Capacitor array
* ------------------------------------------------------------------------------
* 206 fF units of 10 x 10 um; C = g gm / (2 pi fe) less the node's parasitics,
* which the extracted core puts at 1.1 to 2.2 pF (wiring and the units' own fringe)
xc1 iin vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=38
xc2 n2  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=37
xc3 n3  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=67
xc4 n4  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=32
xc5 n5  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=39

xwires iin n2 n3 n4 n5 s1 s3 s5 iout vss core_wires
.ends core
