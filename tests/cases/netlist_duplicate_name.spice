.subckt bias vn fastr fastrb vdd vss
XMRN vn vn vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRP fastr fastrb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN fastr fastrb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
