v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MDA L=1.5 W=1.12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{1.12*0.29\} as=\{1.12*0.29\} pd=\{2*(1.12+0.29)\} ps=\{2*(1.12+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=d_sa}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {diode: the termination, gm of the state} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MDP L=1.5 W=1.12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{1.12*0.29\} as=\{1.12*0.29\} pd=\{2*(1.12+0.29)\} ps=\{2*(1.12+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=d_sp}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {0.4 unit, on at level 3 only} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MDQ L=1.5 W=1.68 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{1.68*0.29\} as=\{1.68*0.29\} pd=\{2*(1.68+0.29)\} ps=\{2*(1.68+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=d_sq}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {0.6 unit, on at every level but 0} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MD[4:0] L=1.5 W=2.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{2.8*0.29\} as=\{2.8*0.29\} pd=\{2*(2.8+0.29)\} ps=\{2*(2.8+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=d_sb}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=vss}
T {on with range} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MDE[1:0] L=1.5 W=2.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{2.8*0.29\} as=\{2.8*0.29\} pd=\{2*(2.8+0.29)\} ps=\{2*(2.8+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l17 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 830 0 1 {name=l19 sig_type=std_logic lab=d_se}
C {devices/lab_pin.sym} 20 800 0 1 {name=l20 sig_type=std_logic lab=vss}
T {on with range and width0} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MDW[3:0] L=1.5 W=2.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{2.8*0.29\} as=\{2.8*0.29\} pd=\{2*(2.8+0.29)\} ps=\{2*(2.8+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 1 {name=l21 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l23 sig_type=std_logic lab=d_sw}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l24 sig_type=std_logic lab=vss}
T {on with range and width1, ten units at 20 MHz with width1 alone} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=SDA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l25 sig_type=std_logic lab=d_sa}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l26 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {switch in proportion to its unit} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=SDP L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l29 sig_type=std_logic lab=d_sp}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l30 sig_type=std_logic lab=enp}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {switch in proportion to its unit} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=SDQ L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{1.5*0.29\} as=\{1.5*0.29\} pd=\{2*(1.5+0.29)\} ps=\{2*(1.5+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l33 sig_type=std_logic lab=d_sq}
C {devices/lab_pin.sym} 380 0 0 0 {name=l34 sig_type=std_logic lab=enq}
C {devices/lab_pin.sym} 420 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {switch in proportion to its unit} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=SD[4:0] L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{2.5*0.29\} as=\{2.5*0.29\} pd=\{2*(2.5+0.29)\} ps=\{2*(2.5+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l37 sig_type=std_logic lab=d_sb}
C {devices/lab_pin.sym} 380 200 0 0 {name=l38 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 420 230 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {range switch in the source, 2 mV drop; gate never on the node} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=SDE[1:0] L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{2.5*0.29\} as=\{2.5*0.29\} pd=\{2*(2.5+0.29)\} ps=\{2*(2.5+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l41 sig_type=std_logic lab=d_se}
C {devices/lab_pin.sym} 380 400 0 0 {name=l42 sig_type=std_logic lab=rw0}
C {devices/lab_pin.sym} 420 430 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {as the range units} 460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=SDW[3:0] L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{2.5*0.29\} as=\{2.5*0.29\} pd=\{2*(2.5+0.29)\} ps=\{2*(2.5+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l45 sig_type=std_logic lab=d_sw}
C {devices/lab_pin.sym} 380 600 0 0 {name=l46 sig_type=std_logic lab=rw1}
C {devices/lab_pin.sym} 420 630 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 1 {name=l48 sig_type=std_logic lab=vss}
T {as the range units} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=HDA L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{0.42*0.29\} as=\{0.42*0.29\} pd=\{2*(0.42+0.29)\} ps=\{2*(0.42+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l50 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 420 830 0 1 {name=l51 sig_type=std_logic lab=d_sa}
C {devices/lab_pin.sym} 420 800 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {off units' sources pulled up with the switch as an inverter; a hold to a node near mid-supply is a resistance that leaves the sources' capacitance lossy on the node} 460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=HDP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{0.42*0.29\} as=\{0.42*0.29\} pd=\{2*(0.42+0.29)\} ps=\{2*(0.42+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 970 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l54 sig_type=std_logic lab=enp}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l55 sig_type=std_logic lab=d_sp}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {off units' sources pulled up with the switch as an inverter; a hold to a node near mid-supply is a resistance that leaves the sources' capacitance lossy on the node} 460 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=HDQ L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{0.42*0.29\} as=\{0.42*0.29\} pd=\{2*(0.42+0.29)\} ps=\{2*(0.42+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l58 sig_type=std_logic lab=enq}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l59 sig_type=std_logic lab=d_sq}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {off units' sources pulled up with the switch as an inverter; a hold to a node near mid-supply is a resistance that leaves the sources' capacitance lossy on the node} 460 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=HD L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{0.42*0.29\} as=\{0.42*0.29\} pd=\{2*(0.42+0.29)\} ps=\{2*(0.42+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l62 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l63 sig_type=std_logic lab=d_sb}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {off units' sources pulled up with the switch as an inverter; a hold to a node near mid-supply is a resistance that leaves the sources' capacitance lossy on the node} 460 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=HDE L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{0.42*0.29\} as=\{0.42*0.29\} pd=\{2*(0.42+0.29)\} ps=\{2*(0.42+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l66 sig_type=std_logic lab=rw0}
C {devices/lab_pin.sym} 820 30 0 1 {name=l67 sig_type=std_logic lab=d_se}
C {devices/lab_pin.sym} 820 0 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {off units' sources pulled up with the switch as an inverter; a hold to a node near mid-supply is a resistance that leaves the sources' capacitance lossy on the node} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=HDW L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{0.42*0.29\} as=\{0.42*0.29\} pd=\{2*(0.42+0.29)\} ps=\{2*(0.42+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l70 sig_type=std_logic lab=rw1}
C {devices/lab_pin.sym} 820 230 0 1 {name=l71 sig_type=std_logic lab=d_sw}
C {devices/lab_pin.sym} 820 200 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {off units' sources pulled up with the switch as an inverter; a hold to a node near mid-supply is a resistance that leaves the sources' capacitance lossy on the node} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 400 0 0 {name=MO1A L=1.5 W=1.12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{1.12*0.29\} as=\{1.12*0.29\} pd=\{2*(1.12+0.29)\} ps=\{2*(1.12+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 1 {name=l73 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 780 400 0 0 {name=l74 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 430 0 1 {name=l75 sig_type=std_logic lab=o1_sa}
C {devices/lab_pin.sym} 820 400 0 1 {name=l76 sig_type=std_logic lab=vss}
T {state copy out, 0.2 V overdrive at 10 uA; long for flicker, 22 fF a unit on C} 860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 600 0 0 {name=MO1P L=1.5 W=1.12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{1.12*0.29\} as=\{1.12*0.29\} pd=\{2*(1.12+0.29)\} ps=\{2*(1.12+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l77 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 780 600 0 0 {name=l78 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 630 0 1 {name=l79 sig_type=std_logic lab=o1_sp}
C {devices/lab_pin.sym} 820 600 0 1 {name=l80 sig_type=std_logic lab=vss}
T {0.4 unit, on at level 3 only} 860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 800 0 0 {name=MO1Q L=1.5 W=1.68 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{1.68*0.29\} as=\{1.68*0.29\} pd=\{2*(1.68+0.29)\} ps=\{2*(1.68+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 1 {name=l81 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 780 800 0 0 {name=l82 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 830 0 1 {name=l83 sig_type=std_logic lab=o1_sq}
C {devices/lab_pin.sym} 820 800 0 1 {name=l84 sig_type=std_logic lab=vss}
T {0.6 unit, on at every level but 0} 860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1000 0 0 {name=MO1[4:0] L=1.5 W=2.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{2.8*0.29\} as=\{2.8*0.29\} pd=\{2*(2.8+0.29)\} ps=\{2*(2.8+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 970 0 1 {name=l85 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l86 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l87 sig_type=std_logic lab=o1_sb}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l88 sig_type=std_logic lab=vss}
T {on with range} 860 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1200 0 0 {name=MO1E[1:0] L=1.5 W=2.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{2.8*0.29\} as=\{2.8*0.29\} pd=\{2*(2.8+0.29)\} ps=\{2*(2.8+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l89 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l90 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l91 sig_type=std_logic lab=o1_se}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l92 sig_type=std_logic lab=vss}
T {on with range and width0} 860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1400 0 0 {name=MO1W[3:0] L=1.5 W=2.8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{2.8*0.29\} as=\{2.8*0.29\} pd=\{2*(2.8+0.29)\} ps=\{2*(2.8+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l93 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l94 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l95 sig_type=std_logic lab=o1_sw}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l96 sig_type=std_logic lab=vss}
T {on with range and width1, ten units at 20 MHz with width1 alone} 860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=SO1A L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l97 sig_type=std_logic lab=o1_sa}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l98 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l100 sig_type=std_logic lab=vss}
T {switch in proportion to its unit} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=SO1P L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l101 sig_type=std_logic lab=o1_sp}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l102 sig_type=std_logic lab=enp}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l104 sig_type=std_logic lab=vss}
T {switch in proportion to its unit} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=SO1Q L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{1.5*0.29\} as=\{1.5*0.29\} pd=\{2*(1.5+0.29)\} ps=\{2*(1.5+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l105 sig_type=std_logic lab=o1_sq}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l106 sig_type=std_logic lab=enq}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l108 sig_type=std_logic lab=vss}
T {switch in proportion to its unit} 1260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=SO1[4:0] L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{2.5*0.29\} as=\{2.5*0.29\} pd=\{2*(2.5+0.29)\} ps=\{2*(2.5+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l109 sig_type=std_logic lab=o1_sb}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l110 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l112 sig_type=std_logic lab=vss}
T {range switch in the source, 2 mV drop; gate never on the node} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=SO1E[1:0] L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{2.5*0.29\} as=\{2.5*0.29\} pd=\{2*(2.5+0.29)\} ps=\{2*(2.5+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l113 sig_type=std_logic lab=o1_se}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l114 sig_type=std_logic lab=rw0}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l116 sig_type=std_logic lab=vss}
T {as the range units} 1260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=SO1W[3:0] L=0.15 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{2.5*0.29\} as=\{2.5*0.29\} pd=\{2*(2.5+0.29)\} ps=\{2*(2.5+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l117 sig_type=std_logic lab=o1_sw}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l118 sig_type=std_logic lab=rw1}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l120 sig_type=std_logic lab=vss}
T {as the range units} 1260 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=HO1A L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{0.42*0.29\} as=\{0.42*0.29\} pd=\{2*(0.42+0.29)\} ps=\{2*(0.42+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l122 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l123 sig_type=std_logic lab=o1_sa}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {off units' sources pulled up with the switch as an inverter; a hold to a node near mid-supply is a resistance that leaves the sources' capacitance lossy on the node} 1260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=HO1P L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{0.42*0.29\} as=\{0.42*0.29\} pd=\{2*(0.42+0.29)\} ps=\{2*(0.42+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l126 sig_type=std_logic lab=enp}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l127 sig_type=std_logic lab=o1_sp}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {off units' sources pulled up with the switch as an inverter; a hold to a node near mid-supply is a resistance that leaves the sources' capacitance lossy on the node} 1260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=HO1Q L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{0.42*0.29\} as=\{0.42*0.29\} pd=\{2*(0.42+0.29)\} ps=\{2*(0.42+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l130 sig_type=std_logic lab=enq}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l131 sig_type=std_logic lab=o1_sq}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {off units' sources pulled up with the switch as an inverter; a hold to a node near mid-supply is a resistance that leaves the sources' capacitance lossy on the node} 1660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=HO1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{0.42*0.29\} as=\{0.42*0.29\} pd=\{2*(0.42+0.29)\} ps=\{2*(0.42+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l134 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l135 sig_type=std_logic lab=o1_sb}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {off units' sources pulled up with the switch as an inverter; a hold to a node near mid-supply is a resistance that leaves the sources' capacitance lossy on the node} 1660 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=HO1E L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{0.42*0.29\} as=\{0.42*0.29\} pd=\{2*(0.42+0.29)\} ps=\{2*(0.42+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l138 sig_type=std_logic lab=rw0}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l139 sig_type=std_logic lab=o1_se}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {off units' sources pulled up with the switch as an inverter; a hold to a node near mid-supply is a resistance that leaves the sources' capacitance lossy on the node} 1660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=HO1W L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{0.42*0.29\} as=\{0.42*0.29\} pd=\{2*(0.42+0.29)\} ps=\{2*(0.42+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l142 sig_type=std_logic lab=rw1}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l143 sig_type=std_logic lab=o1_sw}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {off units' sources pulled up with the switch as an inverter; a hold to a node near mid-supply is a resistance that leaves the sources' capacitance lossy on the node} 1660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=MPMA L=2 W=\{10*nsrc\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=\{10*nsrc*0.29\} as=\{10*nsrc*0.29\} pd=\{2*(10*nsrc+0.29)\} ps=\{2*(10*nsrc+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l146 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l147 sig_type=std_logic lab=pm_a}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {0.25 V overdrive at nsrc x 10 uA; long for flicker and gds} 1660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1000 0 0 {name=MPM[8:0] L=2 W=\{10*nsrc\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=\{10*nsrc*0.29\} as=\{10*nsrc*0.29\} pd=\{2*(10*nsrc+0.29)\} ps=\{2*(10*nsrc+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l150 sig_type=std_logic lab=vbps}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l151 sig_type=std_logic lab=pm_b}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {switched at the gate by vbps, no switch in the source} 1660 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MPCA L=0.5 W=\{5*nsrc\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=\{5*nsrc*0.29\} as=\{5*nsrc*0.29\} pd=\{2*(5*nsrc+0.29)\} ps=\{2*(5*nsrc+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l153 sig_type=std_logic lab=pm_a}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l154 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l155 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {cascode, 0.18 V overdrive; narrow to keep the node's drain load small} 1660 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1400 0 0 {name=MPC[8:0] L=0.5 W=\{5*nsrc\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=\{5*nsrc*0.29\} as=\{5*nsrc*0.29\} pd=\{2*(5*nsrc+0.29)\} ps=\{2*(5*nsrc+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l157 sig_type=std_logic lab=pm_b}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l158 sig_type=std_logic lab=vbpcs}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l159 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {switched with its main by vbpcs} 1660 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=TPC L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{0.42*0.29\} as=\{0.42*0.29\} pd=\{2*(0.42+0.29)\} ps=\{2*(0.42+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l162 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l163 sig_type=std_logic lab=pm_b}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {holds the off slices' middle at vdd, so no supply capacitance lands on x} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MCC L=2.5 W=\{2.1*nsrc\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{2.1*nsrc*0.29\} as=\{2.1*nsrc*0.29\} pd=\{2*(2.1*nsrc+0.29)\} ps=\{2*(2.1*nsrc+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l165 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l166 sig_type=std_logic lab=pm_a}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l168 sig_type=std_logic lab=vss}
T {gate to ground on the always-on slice's middle, which follows vdd: draws from x the supply current that the ten cascodes' drain junctions to the well put in, at both settings} 2060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MV0P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l170 sig_type=std_logic lab=width0}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l171 sig_type=std_logic lab=width0b}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {width0b} 2060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MV0N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{0.5*0.29\} as=\{0.5*0.29\} pd=\{2*(0.5+0.29)\} ps=\{2*(0.5+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l173 sig_type=std_logic lab=width0b}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l174 sig_type=std_logic lab=width0}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l176 sig_type=std_logic lab=vss}
T {width0b} 2060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=MV1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l177 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l178 sig_type=std_logic lab=width1}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l179 sig_type=std_logic lab=width1b}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {width1b} 2060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MV1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{0.5*0.29\} as=\{0.5*0.29\} pd=\{2*(0.5+0.29)\} ps=\{2*(0.5+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l181 sig_type=std_logic lab=width1b}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l182 sig_type=std_logic lab=width1}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l184 sig_type=std_logic lab=vss}
T {width1b} 2060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MGAPA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l186 sig_type=std_logic lab=width0}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l187 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {nand} 2060 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1400 0 0 {name=MGAPB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 1370 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l190 sig_type=std_logic lab=width1b}
C {devices/lab_pin.sym} 2020 1430 0 1 {name=l191 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 2020 1400 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {nand} 2060 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MGANA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l193 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l194 sig_type=std_logic lab=width0}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l195 sig_type=std_logic lab=gan}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l196 sig_type=std_logic lab=vss}
T {nand} 2460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MGANB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 170 0 1 {name=l197 sig_type=std_logic lab=gan}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l198 sig_type=std_logic lab=width1b}
C {devices/lab_pin.sym} 2420 230 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 200 0 1 {name=l200 sig_type=std_logic lab=vss}
T {nand} 2460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=MGQPA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l202 sig_type=std_logic lab=width0b}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l203 sig_type=std_logic lab=enq}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {nand} 2460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=MGQPB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 570 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l206 sig_type=std_logic lab=width1b}
C {devices/lab_pin.sym} 2420 630 0 1 {name=l207 sig_type=std_logic lab=enq}
C {devices/lab_pin.sym} 2420 600 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {nand} 2460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=MGQNA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l209 sig_type=std_logic lab=enq}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l210 sig_type=std_logic lab=width0b}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l211 sig_type=std_logic lab=gqn}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l212 sig_type=std_logic lab=vss}
T {nand} 2460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1000 0 0 {name=MGQNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l213 sig_type=std_logic lab=gqn}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l214 sig_type=std_logic lab=width1b}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l216 sig_type=std_logic lab=vss}
T {nand} 2460 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MGPPA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l218 sig_type=std_logic lab=width0}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l219 sig_type=std_logic lab=enpb}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l220 sig_type=std_logic lab=vdd}
T {nand} 2460 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1400 0 0 {name=MGPPB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1370 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 1400 0 0 {name=l222 sig_type=std_logic lab=width1}
C {devices/lab_pin.sym} 2420 1430 0 1 {name=l223 sig_type=std_logic lab=enpb}
C {devices/lab_pin.sym} 2420 1400 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {nand} 2460 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MGPNA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l225 sig_type=std_logic lab=enpb}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l226 sig_type=std_logic lab=width0}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l227 sig_type=std_logic lab=gpn}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l228 sig_type=std_logic lab=vss}
T {nand} 2860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MGPNB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l229 sig_type=std_logic lab=gpn}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l230 sig_type=std_logic lab=width1}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l232 sig_type=std_logic lab=vss}
T {nand} 2860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=MWPP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l234 sig_type=std_logic lab=enpb}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l235 sig_type=std_logic lab=enp}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {enp for the level 3 unit} 2860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=MWPN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{0.5*0.29\} as=\{0.5*0.29\} pd=\{2*(0.5+0.29)\} ps=\{2*(0.5+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l237 sig_type=std_logic lab=enp}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l238 sig_type=std_logic lab=enpb}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l239 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l240 sig_type=std_logic lab=vss}
T {enp for the level 3 unit} 2860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 800 0 0 {name=MG0PA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l242 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l243 sig_type=std_logic lab=rw0b}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {nand} 2860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1000 0 0 {name=MG0PB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 970 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l246 sig_type=std_logic lab=width0}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=l247 sig_type=std_logic lab=rw0b}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=l248 sig_type=std_logic lab=vdd}
T {nand} 2860 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MG0NA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l249 sig_type=std_logic lab=rw0b}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l250 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l251 sig_type=std_logic lab=g0n}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l252 sig_type=std_logic lab=vss}
T {nand} 2860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1400 0 0 {name=MG0NB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2820 1370 0 1 {name=l253 sig_type=std_logic lab=g0n}
C {devices/lab_pin.sym} 2780 1400 0 0 {name=l254 sig_type=std_logic lab=width0}
C {devices/lab_pin.sym} 2820 1430 0 1 {name=l255 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 1400 0 1 {name=l256 sig_type=std_logic lab=vss}
T {nand} 2860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MW0P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l257 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l258 sig_type=std_logic lab=rw0b}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l259 sig_type=std_logic lab=rw0}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l260 sig_type=std_logic lab=vdd}
T {rw0 for the two range and width0 units} 3260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MW0N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{0.5*0.29\} as=\{0.5*0.29\} pd=\{2*(0.5+0.29)\} ps=\{2*(0.5+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l261 sig_type=std_logic lab=rw0}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l262 sig_type=std_logic lab=rw0b}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l263 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l264 sig_type=std_logic lab=vss}
T {rw0 for the two range and width0 units} 3260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 400 0 0 {name=MG1PA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 370 0 1 {name=l265 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l266 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 3220 430 0 1 {name=l267 sig_type=std_logic lab=rw1b}
C {devices/lab_pin.sym} 3220 400 0 1 {name=l268 sig_type=std_logic lab=vdd}
T {nand} 3260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 600 0 0 {name=MG1PB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 570 0 1 {name=l269 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l270 sig_type=std_logic lab=width1}
C {devices/lab_pin.sym} 3220 630 0 1 {name=l271 sig_type=std_logic lab=rw1b}
C {devices/lab_pin.sym} 3220 600 0 1 {name=l272 sig_type=std_logic lab=vdd}
T {nand} 3260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 800 0 0 {name=MG1NA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 770 0 1 {name=l273 sig_type=std_logic lab=rw1b}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l274 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 3220 830 0 1 {name=l275 sig_type=std_logic lab=g1n}
C {devices/lab_pin.sym} 3220 800 0 1 {name=l276 sig_type=std_logic lab=vss}
T {nand} 3260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1000 0 0 {name=MG1NB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 970 0 1 {name=l277 sig_type=std_logic lab=g1n}
C {devices/lab_pin.sym} 3180 1000 0 0 {name=l278 sig_type=std_logic lab=width1}
C {devices/lab_pin.sym} 3220 1030 0 1 {name=l279 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 1000 0 1 {name=l280 sig_type=std_logic lab=vss}
T {nand} 3260 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 1200 0 0 {name=MW1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 1170 0 1 {name=l281 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3180 1200 0 0 {name=l282 sig_type=std_logic lab=rw1b}
C {devices/lab_pin.sym} 3220 1230 0 1 {name=l283 sig_type=std_logic lab=rw1}
C {devices/lab_pin.sym} 3220 1200 0 1 {name=l284 sig_type=std_logic lab=vdd}
T {rw1 for the four range and width1 units} 3260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1400 0 0 {name=MW1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{0.5*0.29\} as=\{0.5*0.29\} pd=\{2*(0.5+0.29)\} ps=\{2*(0.5+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 1370 0 1 {name=l285 sig_type=std_logic lab=rw1}
C {devices/lab_pin.sym} 3180 1400 0 0 {name=l286 sig_type=std_logic lab=rw1b}
C {devices/lab_pin.sym} 3220 1430 0 1 {name=l287 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3220 1400 0 1 {name=l288 sig_type=std_logic lab=vss}
T {rw1 for the four range and width1 units} 3260 1390 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=x}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=o1}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vbps}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vbpc}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vbpcs}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=range}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=width1}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=width0}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=vss}
T {Lossy integrator: diode and copy on the capacitor node x. Generated by scripts/draw_cells.py.} -300 -80 0 0 0.3 0.3 {}
