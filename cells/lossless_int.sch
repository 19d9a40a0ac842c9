v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MO1A L=1.5 W=2.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{2.25*0.29\} as=\{2.25*0.29\} pd=\{2*(2.25+0.29)\} ps=\{2*(2.25+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=o1_sa}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {state copy out, 0.2 V overdrive at 8 uA; long for flicker, 18 fF a unit on C} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MO1[8:0] L=1.5 W=2.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{2.25*0.29\} as=\{2.25*0.29\} pd=\{2*(2.25+0.29)\} ps=\{2*(2.25+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=o1_sb}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {state copy out, 0.2 V overdrive at 8 uA; long for flicker, 18 fF a unit on C} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=SO1A L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{2*0.29\} as=\{2*0.29\} pd=\{2*(2+0.29)\} ps=\{2*(2+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=o1_sa}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {dummy switch, always on, matches the nine} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=SO1[8:0] L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{2*0.29\} as=\{2*0.29\} pd=\{2*(2+0.29)\} ps=\{2*(2+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=o1_sb}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=vss}
T {range switch in the source, 2 mV drop; gate never on the node} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=TO1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{0.42*0.29\} as=\{0.42*0.29\} pd=\{2*(0.42+0.29)\} ps=\{2*(0.42+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l17 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} 20 830 0 1 {name=l19 sig_type=std_logic lab=o1_sb}
C {devices/lab_pin.sym} 20 800 0 1 {name=l20 sig_type=std_logic lab=vss}
T {off units' sources held at their own drain, so no unit conducts backwards} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MO2A L=1.5 W=2.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{2.25*0.29\} as=\{2.25*0.29\} pd=\{2*(2.25+0.29)\} ps=\{2*(2.25+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 1 {name=l21 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l23 sig_type=std_logic lab=o2_sa}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l24 sig_type=std_logic lab=vss}
T {state copy out} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MO2[8:0] L=1.5 W=2.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{2.25*0.29\} as=\{2.25*0.29\} pd=\{2*(2.25+0.29)\} ps=\{2*(2.25+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l25 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l26 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l27 sig_type=std_logic lab=o2_sb}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {state copy out} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=SO2A L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{2*0.29\} as=\{2*0.29\} pd=\{2*(2+0.29)\} ps=\{2*(2+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l29 sig_type=std_logic lab=o2_sa}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {dummy switch, always on, matches the nine} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=SO2[8:0] L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{2*0.29\} as=\{2*0.29\} pd=\{2*(2+0.29)\} ps=\{2*(2+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l33 sig_type=std_logic lab=o2_sb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l34 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 420 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {range switch in the source, 2 mV drop; gate never on the node} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=TO2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{0.42*0.29\} as=\{0.42*0.29\} pd=\{2*(0.42+0.29)\} ps=\{2*(0.42+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l37 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l38 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} 420 230 0 1 {name=l39 sig_type=std_logic lab=o2_sb}
C {devices/lab_pin.sym} 420 200 0 1 {name=l40 sig_type=std_logic lab=vss}
T {off units' sources held at their own drain, so no unit conducts backwards} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MLA L=1.5 W=2.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{2.25*0.29\} as=\{2.25*0.29\} pd=\{2*(2.25+0.29)\} ps=\{2*(2.25+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l41 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 380 400 0 0 {name=l42 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 430 0 1 {name=l43 sig_type=std_logic lab=l_sa}
C {devices/lab_pin.sym} 420 400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {loss copy, divided by nloss back into x} 460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=ML[8:0] L=1.5 W=2.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{2.25*0.29\} as=\{2.25*0.29\} pd=\{2*(2.25+0.29)\} ps=\{2*(2.25+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 570 0 1 {name=l45 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 380 600 0 0 {name=l46 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 420 630 0 1 {name=l47 sig_type=std_logic lab=l_sb}
C {devices/lab_pin.sym} 420 600 0 1 {name=l48 sig_type=std_logic lab=vss}
T {loss copy, divided by nloss back into x} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=SLA L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{2*0.29\} as=\{2*0.29\} pd=\{2*(2+0.29)\} ps=\{2*(2+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l49 sig_type=std_logic lab=l_sa}
C {devices/lab_pin.sym} 380 800 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 830 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 800 0 1 {name=l52 sig_type=std_logic lab=vss}
T {dummy switch, always on, matches the nine} 460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=SL[8:0] L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{2*0.29\} as=\{2*0.29\} pd=\{2*(2+0.29)\} ps=\{2*(2+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 970 0 1 {name=l53 sig_type=std_logic lab=l_sb}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l54 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l56 sig_type=std_logic lab=vss}
T {range switch in the source, 2 mV drop; gate never on the node} 460 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=TL L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{0.42*0.29\} as=\{0.42*0.29\} pd=\{2*(0.42+0.29)\} ps=\{2*(0.42+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l57 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l58 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l59 sig_type=std_logic lab=l_sb}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l60 sig_type=std_logic lab=vss}
T {off units' sources held at their own drain, so no unit conducts backwards} 460 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1400 0 0 {name=MF1 L=1 W=\{1*26.5/nloss\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{1*26.5/nloss*0.29\} as=\{1*26.5/nloss*0.29\} pd=\{2*(1*26.5/nloss+0.29)\} ps=\{2*(1*26.5/nloss+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l61 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l62 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l63 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l64 sig_type=std_logic lab=vss}
T {1 of nloss fan units; fan is 26.5 um in all, so every divider has one density} 460 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MFR L=1 W=\{(nloss-1)*26.5/nloss\} nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{(nloss-1)*26.5/nloss*0.29\} as=\{(nloss-1)*26.5/nloss*0.29\} pd=\{2*((nloss-1)*26.5/nloss+0.29)\} ps=\{2*((nloss-1)*26.5/nloss+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l66 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 820 30 0 1 {name=l67 sig_type=std_logic lab=ld}
C {devices/lab_pin.sym} 820 0 0 1 {name=l68 sig_type=std_logic lab=vss}
T {rest of the copy, drawn from vdd} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MPMA L=2 W=\{8*nsrc\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=\{8*nsrc*0.29\} as=\{8*nsrc*0.29\} pd=\{2*(8*nsrc+0.29)\} ps=\{2*(8*nsrc+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 230 0 1 {name=l71 sig_type=std_logic lab=pm_a}
C {devices/lab_pin.sym} 820 200 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {0.25 V overdrive at nsrc x 8 uA; long for flicker and gds} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MPM[8:0] L=2 W=\{8*nsrc\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=\{8*nsrc*0.29\} as=\{8*nsrc*0.29\} pd=\{2*(8*nsrc+0.29)\} ps=\{2*(8*nsrc+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l74 sig_type=std_logic lab=vbps}
C {devices/lab_pin.sym} 820 430 0 1 {name=l75 sig_type=std_logic lab=pm_b}
C {devices/lab_pin.sym} 820 400 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {switched at the gate by vbps, no switch in the source} 860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MPCA L=0.5 W=\{4*nsrc\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=\{4*nsrc*0.29\} as=\{4*nsrc*0.29\} pd=\{2*(4*nsrc+0.29)\} ps=\{2*(4*nsrc+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 570 0 1 {name=l77 sig_type=std_logic lab=pm_a}
C {devices/lab_pin.sym} 780 600 0 0 {name=l78 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 820 630 0 1 {name=l79 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 600 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {cascode, 0.18 V overdrive; narrow to keep the node's drain load small} 860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MPC[8:0] L=0.5 W=\{4*nsrc\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=\{4*nsrc*0.29\} as=\{4*nsrc*0.29\} pd=\{2*(4*nsrc+0.29)\} ps=\{2*(4*nsrc+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 1 {name=l81 sig_type=std_logic lab=pm_b}
C {devices/lab_pin.sym} 780 800 0 0 {name=l82 sig_type=std_logic lab=vbpcs}
C {devices/lab_pin.sym} 820 830 0 1 {name=l83 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 800 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {switched with its main by vbpcs} 860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=TPC L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{0.42*0.29\} as=\{0.42*0.29\} pd=\{2*(0.42+0.29)\} ps=\{2*(0.42+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 970 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l86 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l87 sig_type=std_logic lab=pm_b}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {holds the off slices' middle at vdd, so no supply capacitance lands on x} 860 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l90 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l91 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {rangeb for the hold switches} 860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{0.5*0.29\} as=\{0.5*0.29\} pd=\{2*(0.5+0.29)\} ps=\{2*(0.5+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l93 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l94 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l96 sig_type=std_logic lab=vss}
T {rangeb for the hold switches} 860 1390 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=x}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=o1}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=o2}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vbps}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vbpc}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vbpcs}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vbnc}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=range}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=vss}
T {Lossless integrator: no diode, Q = g nloss from its own divided copy. Generated by scripts/draw_cells.py.} -300 -80 0 0 0.3 0.3 {}
