v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPMA L=2 W=\{10*nsrc\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=\{10*nsrc*0.29\} as=\{10*nsrc*0.29\} pd=\{2*(10*nsrc+0.29)\} ps=\{2*(10*nsrc+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=pm_a}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {0.25 V overdrive at nsrc x 10 uA; long for flicker and gds} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPM[8:0] L=2 W=\{10*nsrc\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=\{10*nsrc*0.29\} as=\{10*nsrc*0.29\} pd=\{2*(10*nsrc+0.29)\} ps=\{2*(10*nsrc+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=vbps}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=pm_b}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {switched at the gate by vbps, no switch in the source} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MPCA L=0.5 W=\{5*nsrc\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=\{5*nsrc*0.29\} as=\{5*nsrc*0.29\} pd=\{2*(5*nsrc+0.29)\} ps=\{2*(5*nsrc+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=pm_a}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {cascode, 0.18 V overdrive; narrow to keep the node's drain load small} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPC[8:0] L=0.5 W=\{5*nsrc\} nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X ad=\{5*nsrc*0.29\} as=\{5*nsrc*0.29\} pd=\{2*(5*nsrc+0.29)\} ps=\{2*(5*nsrc+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 1 {name=l13 sig_type=std_logic lab=pm_b}
C {devices/lab_pin.sym} -20 600 0 0 {name=l14 sig_type=std_logic lab=vbpcs}
C {devices/lab_pin.sym} 20 630 0 1 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 600 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {switched with its main by vbpcs} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=TPC L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{0.42*0.29\} as=\{0.42*0.29\} pd=\{2*(0.42+0.29)\} ps=\{2*(0.42+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 20 830 0 1 {name=l19 sig_type=std_logic lab=pm_b}
C {devices/lab_pin.sym} 20 800 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {holds the off slices' middle at vdd, so no supply capacitance lands on x} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MCC L=2.5 W=\{2.1*nsrc\} nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{2.1*nsrc*0.29\} as=\{2.1*nsrc*0.29\} pd=\{2*(2.1*nsrc+0.29)\} ps=\{2*(2.1*nsrc+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l22 sig_type=std_logic lab=pm_a}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l24 sig_type=std_logic lab=vss}
T {gate to ground on the always-on slice's middle, which follows vdd: draws from x the supply current that the ten cascodes' drain junctions to the well put in, at both settings} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MOC[1:0] L=1 W=33.1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X ad=\{33.1*0.29\} as=\{33.1*0.29\} pd=\{2*(33.1+0.29)\} ps=\{2*(33.1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l25 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l26 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l27 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l28 sig_type=std_logic lab=vss}
T {cascode of S5's output copy at fan density, so the load's voltage never sets its current} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X ad=\{1*0.29\} as=\{1*0.29\} pd=\{2*(1+0.29)\} ps=\{2*(1+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l30 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l31 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {rangeb for the hold switches} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X ad=\{0.5*0.29\} as=\{0.5*0.29\} pd=\{2*(0.5+0.29)\} ps=\{2*(0.5+0.29)\} nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l33 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l34 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 420 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {rangeb for the hold switches} 460 -10 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=x}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=c}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vbps}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vbpc}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vbpcs}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vbnc}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=range}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=vss}
T {Output source: nsrc I_B into the load node, built as a node's source. Generated by scripts/draw_cells.py.} -300 -80 0 0 0.3 0.3 {}
