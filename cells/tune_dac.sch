v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* tune_dac.sch   binary-weighted current steering, generated
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -940 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -700 -910 0 0 {name=p2 lab=code5}
C {devices/iopin.sym} -700 -880 0 0 {name=p3 lab=code4}
C {devices/iopin.sym} -700 -850 0 0 {name=p4 lab=code3}
C {devices/iopin.sym} -700 -820 0 0 {name=p5 lab=code2}
C {devices/iopin.sym} -700 -790 0 0 {name=p6 lab=code1}
C {devices/iopin.sym} -700 -760 0 0 {name=p7 lab=code0}
C {devices/iopin.sym} -700 -730 0 0 {name=p8 lab=itune}
C {devices/iopin.sym} -700 -700 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -700 -670 0 0 {name=p10 lab=vss}
T {Units are long regular-Vt devices. Cascodes are wide lvt devices with their gates on iref too,} -360 -940 0 0 0.2 0.2 {}
T {so the threshold difference holds every unit at the same Vds (about 0.23 V) with no bias} -360 -920 0 0 0.2 0.2 {}
T {branch. Unselected bits steer to vdd, so iref and the units never see a code change.} -360 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -260 0 0 {name=MCR
L=1
W=40
nf=1
mult=1
ad=11.6 as=11.6
pd=80.58 ps=80.58
nrd=0.0072 nrs=0.0072
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} -280 -290 0 1 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -320 -260 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l3 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} -280 -260 0 1 {name=l4 sig_type=std_logic lab=vss}
T {cascode, 4 um per uA} -360 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=MR[19:0]
L=4
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l5 sig_type=std_logic lab=r}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {twenty 1 x 4 um units of 0.5 uA} -360 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -420 0 0 {name=MSO
L=0.15
W=12
nf=1
mult=1
ad=3.48 as=3.48
pd=24.58 ps=24.58
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l9 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 80 -420 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -390 0 1 {name=l11 sig_type=std_logic lab=oc}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l12 sig_type=std_logic lab=vss}
T {held on, sized as the bit switches} 40 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -260 0 0 {name=MCO
L=1
W=48
nf=1
mult=1
ad=13.92 as=13.92
pd=96.58 ps=96.58
nrd=0.006 nrs=0.006
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l13 sig_type=std_logic lab=oc}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l15 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l16 sig_type=std_logic lab=vss}
T {cascode, 4 um per uA} 40 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MO[23:0]
L=4
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l17 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l18 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {fixed 24 units, so a step is at most 2% of the edge} 40 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 -720 0 0 {name=MIP0
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 670 -690 0 1 {name=l21 sig_type=std_logic lab=codeb0}
C {devices/lab_pin.sym} 630 -720 0 0 {name=l22 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 670 -750 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 670 -720 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {minimum inverter} 590 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 -580 0 0 {name=MIN0
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 670 -610 0 1 {name=l25 sig_type=std_logic lab=codeb0}
C {devices/lab_pin.sym} 630 -580 0 0 {name=l26 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 670 -550 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 -580 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum inverter} 590 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -420 0 0 {name=MS0
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145
pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 -450 0 1 {name=l29 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 480 -420 0 0 {name=l30 sig_type=std_logic lab=code0}
C {devices/lab_pin.sym} 520 -390 0 1 {name=l31 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l32 sig_type=std_logic lab=vss}
T {to itune, 1 um per uA for a small drop} 440 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -420 0 0 {name=MT0
L=0.15
W=0.5
nf=1
mult=1
ad=0.145 as=0.145
pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 770 -450 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 730 -420 0 0 {name=l34 sig_type=std_logic lab=codeb0}
C {devices/lab_pin.sym} 770 -390 0 1 {name=l35 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 770 -420 0 1 {name=l36 sig_type=std_logic lab=vss}
T {to vdd, as MS} 690 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 -260 0 0 {name=MC0
L=1
W=2
nf=1
mult=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 670 -290 0 1 {name=l37 sig_type=std_logic lab=c0}
C {devices/lab_pin.sym} 630 -260 0 0 {name=l38 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 670 -230 0 1 {name=l39 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 670 -260 0 1 {name=l40 sig_type=std_logic lab=vss}
T {cascode, 4 um per uA} 590 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 -100 0 0 {name=MB0
L=4
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 670 -130 0 1 {name=l41 sig_type=std_logic lab=u0}
C {devices/lab_pin.sym} 630 -100 0 0 {name=l42 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 670 -70 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 -100 0 1 {name=l44 sig_type=std_logic lab=vss}
T {bit 0, 1 unit of 0.5 uA} 590 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -720 0 0 {name=MIP1
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -690 0 1 {name=l45 sig_type=std_logic lab=codeb1}
C {devices/lab_pin.sym} 1080 -720 0 0 {name=l46 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1120 -750 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -720 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {minimum inverter} 1040 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -580 0 0 {name=MIN1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -610 0 1 {name=l49 sig_type=std_logic lab=codeb1}
C {devices/lab_pin.sym} 1080 -580 0 0 {name=l50 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 1120 -550 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -580 0 1 {name=l52 sig_type=std_logic lab=vss}
T {minimum inverter} 1040 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 950 -420 0 0 {name=MS1
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 970 -450 0 1 {name=l53 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 930 -420 0 0 {name=l54 sig_type=std_logic lab=code1}
C {devices/lab_pin.sym} 970 -390 0 1 {name=l55 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 970 -420 0 1 {name=l56 sig_type=std_logic lab=vss}
T {to itune, 1 um per uA for a small drop} 890 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -420 0 0 {name=MT1
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -420 0 0 {name=l58 sig_type=std_logic lab=codeb1}
C {devices/lab_pin.sym} 1220 -390 0 1 {name=l59 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l60 sig_type=std_logic lab=vss}
T {to vdd, as MS} 1140 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -260 0 0 {name=MC1
L=1
W=4
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -290 0 1 {name=l61 sig_type=std_logic lab=c1}
C {devices/lab_pin.sym} 1080 -260 0 0 {name=l62 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l63 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1120 -260 0 1 {name=l64 sig_type=std_logic lab=vss}
T {cascode, 4 um per uA} 1040 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MB1[1:0]
L=4
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l65 sig_type=std_logic lab=u1}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l66 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l68 sig_type=std_logic lab=vss}
T {bit 1, 2 units of 0.5 uA} 1040 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 -720 0 0 {name=MIP2
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1570 -690 0 1 {name=l69 sig_type=std_logic lab=codeb2}
C {devices/lab_pin.sym} 1530 -720 0 0 {name=l70 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1570 -750 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1570 -720 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {minimum inverter} 1490 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -580 0 0 {name=MIN2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1570 -610 0 1 {name=l73 sig_type=std_logic lab=codeb2}
C {devices/lab_pin.sym} 1530 -580 0 0 {name=l74 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1570 -550 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1570 -580 0 1 {name=l76 sig_type=std_logic lab=vss}
T {minimum inverter} 1490 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -420 0 0 {name=MS2
L=0.15
W=2
nf=1
mult=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l77 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l78 sig_type=std_logic lab=code2}
C {devices/lab_pin.sym} 1420 -390 0 1 {name=l79 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l80 sig_type=std_logic lab=vss}
T {to itune, 1 um per uA for a small drop} 1340 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -420 0 0 {name=MT2
L=0.15
W=2
nf=1
mult=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1670 -450 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1630 -420 0 0 {name=l82 sig_type=std_logic lab=codeb2}
C {devices/lab_pin.sym} 1670 -390 0 1 {name=l83 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1670 -420 0 1 {name=l84 sig_type=std_logic lab=vss}
T {to vdd, as MS} 1590 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1550 -260 0 0 {name=MC2
L=1
W=8
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1570 -290 0 1 {name=l85 sig_type=std_logic lab=c2}
C {devices/lab_pin.sym} 1530 -260 0 0 {name=l86 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1570 -230 0 1 {name=l87 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 1570 -260 0 1 {name=l88 sig_type=std_logic lab=vss}
T {cascode, 4 um per uA} 1490 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -100 0 0 {name=MB2[3:0]
L=4
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1570 -130 0 1 {name=l89 sig_type=std_logic lab=u2}
C {devices/lab_pin.sym} 1530 -100 0 0 {name=l90 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1570 -70 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1570 -100 0 1 {name=l92 sig_type=std_logic lab=vss}
T {bit 2, 4 units of 0.5 uA} 1490 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -720 0 0 {name=MIP3
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -690 0 1 {name=l93 sig_type=std_logic lab=codeb3}
C {devices/lab_pin.sym} 1980 -720 0 0 {name=l94 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 2020 -750 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -720 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {minimum inverter} 1940 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -580 0 0 {name=MIN3
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -610 0 1 {name=l97 sig_type=std_logic lab=codeb3}
C {devices/lab_pin.sym} 1980 -580 0 0 {name=l98 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 2020 -550 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -580 0 1 {name=l100 sig_type=std_logic lab=vss}
T {minimum inverter} 1940 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -420 0 0 {name=MS3
L=0.15
W=4
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1870 -450 0 1 {name=l101 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 1830 -420 0 0 {name=l102 sig_type=std_logic lab=code3}
C {devices/lab_pin.sym} 1870 -390 0 1 {name=l103 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 1870 -420 0 1 {name=l104 sig_type=std_logic lab=vss}
T {to itune, 1 um per uA for a small drop} 1790 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -420 0 0 {name=MT3
L=0.15
W=4
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -450 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -420 0 0 {name=l106 sig_type=std_logic lab=codeb3}
C {devices/lab_pin.sym} 2120 -390 0 1 {name=l107 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 2120 -420 0 1 {name=l108 sig_type=std_logic lab=vss}
T {to vdd, as MS} 2040 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -260 0 0 {name=MC3
L=1
W=16
nf=1
mult=1
ad=4.64 as=4.64
pd=32.58 ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -290 0 1 {name=l109 sig_type=std_logic lab=c3}
C {devices/lab_pin.sym} 1980 -260 0 0 {name=l110 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l111 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 2020 -260 0 1 {name=l112 sig_type=std_logic lab=vss}
T {cascode, 4 um per uA} 1940 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -100 0 0 {name=MB3[7:0]
L=4
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l113 sig_type=std_logic lab=u3}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l114 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l116 sig_type=std_logic lab=vss}
T {bit 3, 8 units of 0.5 uA} 1940 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2450 -720 0 0 {name=MIP4
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2470 -690 0 1 {name=l117 sig_type=std_logic lab=codeb4}
C {devices/lab_pin.sym} 2430 -720 0 0 {name=l118 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 2470 -750 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2470 -720 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {minimum inverter} 2390 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 -580 0 0 {name=MIN4
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2470 -610 0 1 {name=l121 sig_type=std_logic lab=codeb4}
C {devices/lab_pin.sym} 2430 -580 0 0 {name=l122 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 2470 -550 0 1 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2470 -580 0 1 {name=l124 sig_type=std_logic lab=vss}
T {minimum inverter} 2390 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -420 0 0 {name=MS4
L=0.15
W=8
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2320 -450 0 1 {name=l125 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 2280 -420 0 0 {name=l126 sig_type=std_logic lab=code4}
C {devices/lab_pin.sym} 2320 -390 0 1 {name=l127 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 2320 -420 0 1 {name=l128 sig_type=std_logic lab=vss}
T {to itune, 1 um per uA for a small drop} 2240 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -420 0 0 {name=MT4
L=0.15
W=8
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2570 -450 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2530 -420 0 0 {name=l130 sig_type=std_logic lab=codeb4}
C {devices/lab_pin.sym} 2570 -390 0 1 {name=l131 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 2570 -420 0 1 {name=l132 sig_type=std_logic lab=vss}
T {to vdd, as MS} 2490 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2450 -260 0 0 {name=MC4
L=1
W=32
nf=1
mult=1
ad=9.28 as=9.28
pd=64.58 ps=64.58
nrd=0.0091 nrs=0.0091
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2470 -290 0 1 {name=l133 sig_type=std_logic lab=c4}
C {devices/lab_pin.sym} 2430 -260 0 0 {name=l134 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2470 -230 0 1 {name=l135 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 2470 -260 0 1 {name=l136 sig_type=std_logic lab=vss}
T {cascode, 4 um per uA} 2390 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 -100 0 0 {name=MB4[15:0]
L=4
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2470 -130 0 1 {name=l137 sig_type=std_logic lab=u4}
C {devices/lab_pin.sym} 2430 -100 0 0 {name=l138 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2470 -70 0 1 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2470 -100 0 1 {name=l140 sig_type=std_logic lab=vss}
T {bit 4, 16 units of 0.5 uA} 2390 -55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -720 0 0 {name=MIP5
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436 as=0.2436
pd=2.26 ps=2.26
nrd=0.3452 nrs=0.3452
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2920 -690 0 1 {name=l141 sig_type=std_logic lab=codeb5}
C {devices/lab_pin.sym} 2880 -720 0 0 {name=l142 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 2920 -750 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2920 -720 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {minimum inverter} 2840 -675 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -580 0 0 {name=MIN5
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2920 -610 0 1 {name=l145 sig_type=std_logic lab=codeb5}
C {devices/lab_pin.sym} 2880 -580 0 0 {name=l146 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 2920 -550 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 -580 0 1 {name=l148 sig_type=std_logic lab=vss}
T {minimum inverter} 2840 -535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 -420 0 0 {name=MS5
L=0.15
W=16
nf=1
mult=1
ad=4.64 as=4.64
pd=32.58 ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2770 -450 0 1 {name=l149 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 2730 -420 0 0 {name=l150 sig_type=std_logic lab=code5}
C {devices/lab_pin.sym} 2770 -390 0 1 {name=l151 sig_type=std_logic lab=c5}
C {devices/lab_pin.sym} 2770 -420 0 1 {name=l152 sig_type=std_logic lab=vss}
T {to itune, 1 um per uA for a small drop} 2690 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -420 0 0 {name=MT5
L=0.15
W=16
nf=1
mult=1
ad=4.64 as=4.64
pd=32.58 ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3020 -450 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 -420 0 0 {name=l154 sig_type=std_logic lab=codeb5}
C {devices/lab_pin.sym} 3020 -390 0 1 {name=l155 sig_type=std_logic lab=c5}
C {devices/lab_pin.sym} 3020 -420 0 1 {name=l156 sig_type=std_logic lab=vss}
T {to vdd, as MS} 2940 -375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -260 0 0 {name=MC5
L=1
W=64
nf=1
mult=1
ad=18.56 as=18.56
pd=128.58 ps=128.58
nrd=0.0045 nrs=0.0045
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 2920 -290 0 1 {name=l157 sig_type=std_logic lab=c5}
C {devices/lab_pin.sym} 2880 -260 0 0 {name=l158 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2920 -230 0 1 {name=l159 sig_type=std_logic lab=u5}
C {devices/lab_pin.sym} 2920 -260 0 1 {name=l160 sig_type=std_logic lab=vss}
T {cascode, 4 um per uA} 2840 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=MB5[31:0]
L=4
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2920 -130 0 1 {name=l161 sig_type=std_logic lab=u5}
C {devices/lab_pin.sym} 2880 -100 0 0 {name=l162 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 2920 -70 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 -100 0 1 {name=l164 sig_type=std_logic lab=vss}
T {bit 5, 32 units of 0.5 uA} 2840 -55 0 0 0.2 0.2 {}
T {Generated by scripts/draw_bias_dac.py.} -700 -1040 0 0 0.3 0.3 {}
