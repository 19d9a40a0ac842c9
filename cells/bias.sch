v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* bias.sch   PMOS master and bias lines, generated
* ==============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -700 0 0 {name=p1 lab=itune}
C {devices/iopin.sym} -600 -670 0 0 {name=p2 lab=range}
C {devices/iopin.sym} -600 -640 0 0 {name=p3 lab=fast}
C {devices/iopin.sym} -600 -610 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -600 -580 0 0 {name=p5 lab=vbps}
C {devices/iopin.sym} -600 -550 0 0 {name=p6 lab=vbpc}
C {devices/iopin.sym} -600 -520 0 0 {name=p7 lab=vbpcs}
C {devices/iopin.sym} -600 -490 0 0 {name=p8 lab=vbnc}
C {devices/iopin.sym} -600 -460 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -600 -430 0 0 {name=p10 lab=vss}
T {Master: 2 unit slices,} -60 -480 0 0 0.2 0.2 {}
T {diode-connected at itune.} -60 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=MM[1:0]
L=2
W=8
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l1 sig_type=std_logic lab=mb[1:0]}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l2 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {main, 0.25 V overdrive at 8 uA} -60 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MC[1:0]
L=0.5
W=4
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} -20 0 0 0 {name=l6 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=mb[1:0]}
C {devices/lab_pin.sym} 20 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {cascode, 0.18 V overdrive, as in a slice} -60 45 0 0 0.2 0.2 {}
T {No DC current flows from itune to vbp. Supply ripple reaches the sources through} -60 120 0 0 0.2 0.2 {}
T {whatever part of vbp does not follow vdd, so vbp and vbps carry 200 pF each to vdd} -60 140 0 0 0.2 0.2 {}
T {against some 0.1 pF of wire to ground, and the pass gate puts a corner near 300 kHz} -60 160 0 0 0.2 0.2 {}
T {between them and the DAC, whose capacitance to ground holds itune back from vdd.} -60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MJN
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
C {devices/lab_pin.sym} 20 210 0 1 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 240 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 270 0 1 {name=l11 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 20 240 0 1 {name=l12 sig_type=std_logic lab=vss}
T {conducts at low vbp} -60 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 240 0 0 {name=MJP
L=0.15
W=4
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 240 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 210 0 1 {name=l15 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 320 240 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {conducts at high vbp} 240 285 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 240 0 0 {name=CP[5:0]
L=4
W=1000
nf=100
mult=1
ad=290 as=290
pd=2000.58 ps=2000.58
nrd=0.0003 nrs=0.0003
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 240 0 0 {name=l18 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 620 210 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 240 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {200 pF gate decap to vdd, 10 um fingers (nf 100)} 540 285 0 0 0.2 0.2 {}
T {vbps: gate line of the nine switched slices of every source,} -60 420 0 0 0.2 0.2 {}
T {vbp when range is high and vdd when it is low.} -60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 540 0 0 {name=MIP
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l21 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} -20 540 0 0 {name=l22 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 20 510 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 540 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {minimum inverter} -60 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 540 0 0 {name=MIN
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
C {devices/lab_pin.sym} 320 510 0 1 {name=l25 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} 280 540 0 0 {name=l26 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 320 570 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 540 0 1 {name=l28 sig_type=std_logic lab=vss}
T {minimum inverter} 240 585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MTN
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
C {devices/lab_pin.sym} 20 670 0 1 {name=l29 sig_type=std_logic lab=vbps}
C {devices/lab_pin.sym} -20 700 0 0 {name=l30 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 20 730 0 1 {name=l31 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 700 0 1 {name=l32 sig_type=std_logic lab=vss}
T {pass gate, 30 ns into the slices' gates} -60 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MTP
L=0.15
W=4
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 730 0 1 {name=l33 sig_type=std_logic lab=vbps}
C {devices/lab_pin.sym} 280 700 0 0 {name=l34 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} 320 670 0 1 {name=l35 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 700 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {pass gate, as MTN} 240 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=MTU
L=0.15
W=2
nf=1
mult=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 1 {name=l37 sig_type=std_logic lab=vbps}
C {devices/lab_pin.sym} 580 700 0 0 {name=l38 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 620 670 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 700 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {pulls vbps to vdd at 2 MHz} 540 745 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 700 0 0 {name=CPS[5:0]
L=4
W=1000
nf=100
mult=1
ad=290 as=290
pd=2000.58 ps=2000.58
nrd=0.0003 nrs=0.0003
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 730 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 700 0 0 {name=l42 sig_type=std_logic lab=vbpsd}
C {devices/lab_pin.sym} 920 670 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 700 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {200 pF gate decap to vdd, as CP} 840 745 0 0 0.2 0.2 {}
T {vbpcs: cascode line of the switched slices, vbpc or vdd.} -60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=MKN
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
C {devices/lab_pin.sym} 20 910 0 1 {name=l45 sig_type=std_logic lab=vbpcs}
C {devices/lab_pin.sym} -20 940 0 0 {name=l46 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 20 970 0 1 {name=l47 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 940 0 1 {name=l48 sig_type=std_logic lab=vss}
T {pass gate} -60 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 940 0 0 {name=MKP
L=0.15
W=4
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l49 sig_type=std_logic lab=vbpcs}
C {devices/lab_pin.sym} 280 940 0 0 {name=l50 sig_type=std_logic lab=rangeb}
C {devices/lab_pin.sym} 320 910 0 1 {name=l51 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 320 940 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {pass gate, as MKN} 240 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 940 0 0 {name=MKU
L=0.15
W=2
nf=1
mult=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l53 sig_type=std_logic lab=vbpcs}
C {devices/lab_pin.sym} 580 940 0 0 {name=l54 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 620 910 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 940 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {pulls vbpcs to vdd at 2 MHz} 540 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 940 0 0 {name=CPCS
L=4
W=1000
nf=100
mult=1
ad=290 as=290
pd=2000.58 ps=2000.58
nrd=0.0003 nrs=0.0003
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 970 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 940 0 0 {name=l58 sig_type=std_logic lab=vbpcsd}
C {devices/lab_pin.sym} 920 910 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 940 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {45 pF gate decap to vdd} 840 985 0 0 0.2 0.2 {}
T {Reference: a main device without} 390 -480 0 0 0.2 0.2 {}
T {cascode, so vbpc and vbnc never} 390 -460 0 0 0.2 0.2 {}
T {set their own current.} 390 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -150 0 0 {name=MRM
L=2
W=8
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 470 -120 0 1 {name=l61 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 430 -150 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 470 -180 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 470 -150 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {main unit, uncascoded, I_unit} 390 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 0 0 0 {name=MRN
L=1
W=1.5
nf=1
mult=1
ad=0.435 as=0.435
pd=3.58 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l65 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 430 0 0 0 {name=l66 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 470 30 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 0 0 1 {name=l68 sig_type=std_logic lab=vss}
T {node device unit, 0.2 V overdrive at 8 uA} 390 45 0 0 0.2 0.2 {}
T {vbpc: a main device in triode} 840 -480 0 0 0.2 0.2 {}
T {over a cascode-unit diode.} 840 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -150 0 0 {name=MPA
L=8
W=7.6
nf=1
mult=1
ad=2.204 as=2.204
pd=15.78 ps=15.78
nrd=0.0382 nrs=0.0382
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 -120 0 1 {name=l69 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 880 -150 0 0 {name=l70 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {L = 8 puts main Vsd near 1.5 Vdsat, W = 7.6 a further 10 mV for ss_cold} 840 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MPB
L=0.5
W=4
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l73 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 880 0 0 0 {name=l74 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l75 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {cascode unit at I_unit, same Vsg as in a slice} 840 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 150 0 0 {name=MPN
L=1
W=1.5
nf=1
mult=1
ad=0.435 as=0.435
pd=3.58 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 1 {name=l77 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 880 150 0 0 {name=l78 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 920 180 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 150 0 1 {name=l80 sig_type=std_logic lab=vss}
T {mirrors I_unit out of vbpc} 840 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1150 150 0 0 {name=CPC
L=4
W=1000
nf=100
mult=1
ad=290 as=290
pd=2000.58 ps=2000.58
nrd=0.0003 nrs=0.0003
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1170 180 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1130 150 0 0 {name=l82 sig_type=std_logic lab=vbpcd}
C {devices/lab_pin.sym} 1170 120 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1170 150 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {45 pF gate decap to vdd} 1090 195 0 0 0.2 0.2 {}
T {vbnc: divider replica. The thick-oxide diode} 1290 -520 0 0 0.2 0.2 {}
T {sits a fixed threshold step above the lvt fan,} 1290 -500 0 0 0.2 0.2 {}
T {which code-scaled overdrives alone cannot} 1290 -480 0 0 0.2 0.2 {}
T {give over the 6:1 current range.} 1290 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 -150 0 0 {name=MNM
L=2
W=8
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1370 -120 0 1 {name=l85 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1330 -150 0 0 {name=l86 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1370 -180 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1370 -150 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {main unit} 1290 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 0 0 0 {name=MNC
L=0.5
W=4
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1370 30 0 1 {name=l89 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l90 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 1370 -30 0 1 {name=l91 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1370 0 0 1 {name=l92 sig_type=std_logic lab=vdd}
T {cascode unit} 1290 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1350 150 0 0 {name=MNG
L=1
W=4
nf=1
mult=1
ad=1.16 as=1.16
pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {devices/lab_pin.sym} 1370 120 0 1 {name=l93 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1330 150 0 0 {name=l94 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1370 180 0 1 {name=l95 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1370 150 0 1 {name=l96 sig_type=std_logic lab=vss}
T {fan replica, divider source near 0.37 V} 1290 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 300 0 0 {name=MNX[1:0]
L=1
W=1.5
nf=1
mult=1
ad=0.435 as=0.435
pd=3.58 ps=3.58
nrd=0.1933 nrs=0.1933
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1370 270 0 1 {name=l97 sig_type=std_logic lab=nx}
C {devices/lab_pin.sym} 1330 300 0 0 {name=l98 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1370 330 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1370 300 0 1 {name=l100 sig_type=std_logic lab=vss}
T {copy replica, two units in triode} 1290 345 0 0 0.2 0.2 {}
T {fast: while high, every decap is parted from its line, which then settles on the core's} -60 1060 0 0 0.2 0.2 {}
T {gates and the master's gm alone after a code step. When fast falls the decaps rejoin} -60 1080 0 0 0.2 0.2 {}
T {and the lines settle once more, as at power-up. CNC stays, because without it the} -60 1100 0 0 0.2 0.2 {}
T {core's own transient at 2 MHz, coupled through the fans, held vbnc out for 2.2 us.} -60 1120 0 0 0.2 0.2 {}
T {While fast is low, fastd is held at vss only by the weak sink MGS, so the PMOS switches'} -60 1140 0 0 0.2 0.2 {}
T {gates follow their channels and vdd above a few hundred kHz. Their gate capacitance then} -60 1160 0 0 0.2 0.2 {}
T {adds no capacitance to vss on the lines, which lets them be wide. MGS takes about 1.5 us} -60 1180 0 0 0.2 0.2 {}
T {to close the switches after fast falls.} -60 1200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1180 0 0 {name=MFP
L=0.15
W=2
nf=1
mult=1
ad=0.58 as=0.58
pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l101 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} -20 1180 0 0 {name=l102 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1180 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {inverter, holds the NMOS switches' gates at vdd} -60 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1180 0 0 {name=MFN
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
C {devices/lab_pin.sym} 320 1150 0 1 {name=l105 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 280 1180 0 0 {name=l106 sig_type=std_logic lab=fast}
C {devices/lab_pin.sym} 320 1210 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1180 0 1 {name=l108 sig_type=std_logic lab=vss}
T {inverter, as MFP} 240 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1180 0 0 {name=MGP
L=0.15
W=8
nf=1
mult=1
ad=2.32 as=2.32
pd=16.58 ps=16.58
nrd=0.0362 nrs=0.0362
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 1210 0 1 {name=l109 sig_type=std_logic lab=fastd}
C {devices/lab_pin.sym} 580 1180 0 0 {name=l110 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 620 1150 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1180 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {opens the PMOS switches, 4 pF of gates in a few ns} 540 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1180 0 0 {name=MGN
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
C {devices/lab_pin.sym} 920 1150 0 1 {name=l113 sig_type=std_logic lab=fastd}
C {devices/lab_pin.sym} 880 1180 0 0 {name=l114 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 920 1210 0 1 {name=l115 sig_type=std_logic lab=fastn}
C {devices/lab_pin.sym} 920 1180 0 1 {name=l116 sig_type=std_logic lab=vss}
T {parts MGS from fastd while fast is high} 840 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1180 0 0 {name=MGS
L=2.2
W=0.42
nf=1
mult=1
ad=0.1218 as=0.1218
pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l117 sig_type=std_logic lab=fastn}
C {devices/lab_pin.sym} 1180 1180 0 0 {name=l118 sig_type=std_logic lab=vn}
C {devices/lab_pin.sym} 1220 1210 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1180 0 1 {name=l120 sig_type=std_logic lab=vss}
T {weak sink, some 80 kOhm at fastd = 0 at tt} 1140 1225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1420 0 0 {name=MDP
L=0.35
W=600
nf=60
mult=1
ad=174 as=174
pd=1200.58 ps=1200.58
nrd=0.0005 nrs=0.0005
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l121 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} -20 1420 0 0 {name=l122 sig_type=std_logic lab=fastd}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l123 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1420 0 1 {name=l124 sig_type=std_logic lab=vdd}
T {joins CP, lvt for the body effect at ss_hot, wide because its gate follows vdd} -60 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1420 0 0 {name=MDN
L=0.15
W=50
nf=10
mult=1
ad=14.5 as=14.5
pd=100.58 ps=100.58
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 320 1390 0 1 {name=l125 sig_type=std_logic lab=vbpd}
C {devices/lab_pin.sym} 280 1420 0 0 {name=l126 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 320 1450 0 1 {name=l127 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 1420 0 1 {name=l128 sig_type=std_logic lab=vss}
T {carries the switch where vbp sits low at ss_cold, no wider for its junctions to vss} 240 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1420 0 0 {name=MDPS
L=0.35
W=600
nf=60
mult=1
ad=174 as=174
pd=1200.58 ps=1200.58
nrd=0.0005 nrs=0.0005
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 1450 0 1 {name=l129 sig_type=std_logic lab=vbpsd}
C {devices/lab_pin.sym} 580 1420 0 0 {name=l130 sig_type=std_logic lab=fastd}
C {devices/lab_pin.sym} 620 1390 0 1 {name=l131 sig_type=std_logic lab=vbps}
C {devices/lab_pin.sym} 620 1420 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {joins CPS, as MDP} 540 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 1420 0 0 {name=MDNS
L=0.15
W=50
nf=10
mult=1
ad=14.5 as=14.5
pd=100.58 ps=100.58
nrd=0.0058 nrs=0.0058
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 1390 0 1 {name=l133 sig_type=std_logic lab=vbpsd}
C {devices/lab_pin.sym} 880 1420 0 0 {name=l134 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 920 1450 0 1 {name=l135 sig_type=std_logic lab=vbps}
C {devices/lab_pin.sym} 920 1420 0 1 {name=l136 sig_type=std_logic lab=vss}
T {as MDN} 840 1465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1660 0 0 {name=MDPC
L=0.15
W=20
nf=4
mult=1
ad=5.8 as=5.8
pd=40.58 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l137 sig_type=std_logic lab=vbpcd}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l138 sig_type=std_logic lab=fastd}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l139 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 1660 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {joins CPC, a fifth of MDP for a fifth of the decap} -60 1705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1660 0 0 {name=MDNC
L=0.15
W=20
nf=4
mult=1
ad=5.8 as=5.8
pd=40.58 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l141 sig_type=std_logic lab=vbpcd}
C {devices/lab_pin.sym} 280 1660 0 0 {name=l142 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 320 1690 0 1 {name=l143 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 320 1660 0 1 {name=l144 sig_type=std_logic lab=vss}
T {full width, vbpc sits lowest of the lines} 240 1705 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1660 0 0 {name=MDPCS
L=0.15
W=20
nf=4
mult=1
ad=5.8 as=5.8
pd=40.58 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 1690 0 1 {name=l145 sig_type=std_logic lab=vbpcsd}
C {devices/lab_pin.sym} 580 1660 0 0 {name=l146 sig_type=std_logic lab=fastd}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l147 sig_type=std_logic lab=vbpcs}
C {devices/lab_pin.sym} 620 1660 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {joins CPCS, as MDPC} 540 1705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1660 0 0 {name=MDNCS
L=0.15
W=20
nf=4
mult=1
ad=5.8 as=5.8
pd=40.58 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l149 sig_type=std_logic lab=vbpcsd}
C {devices/lab_pin.sym} 880 1660 0 0 {name=l150 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 920 1690 0 1 {name=l151 sig_type=std_logic lab=vbpcs}
C {devices/lab_pin.sym} 920 1660 0 1 {name=l152 sig_type=std_logic lab=vss}
T {as MDNC} 840 1705 0 0 0.2 0.2 {}
T {While fast is high the pass gates are bypassed too, because at ss_cold their} -60 1900 0 0 0.2 0.2 {}
T {resistance is comparable to the master's 1/gm. vbps is bypassed only at range high.} -60 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2140 0 0 {name=MBP
L=0.15
W=20
nf=1
mult=1
ad=5.8 as=5.8
pd=40.58 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l153 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 2140 0 0 {name=l154 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l155 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 20 2140 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {bypasses MJP and MJN, a fifth of their resistance} -60 2185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2140 0 0 {name=MBN
L=0.15
W=5
nf=1
mult=1
ad=1.45 as=1.45
pd=10.58 ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 2110 0 1 {name=l157 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 280 2140 0 0 {name=l158 sig_type=std_logic lab=fastd}
C {devices/lab_pin.sym} 320 2170 0 1 {name=l159 sig_type=std_logic lab=itune}
C {devices/lab_pin.sym} 320 2140 0 1 {name=l160 sig_type=std_logic lab=vss}
T {as MBP, small for little itune capacitance to vss} 240 2185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2140 0 0 {name=MAP
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 2170 0 1 {name=l161 sig_type=std_logic lab=fastrb}
C {devices/lab_pin.sym} 580 2140 0 0 {name=l162 sig_type=std_logic lab=fastd}
C {devices/lab_pin.sym} 620 2110 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 2140 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {NAND of fast and range, minimum} 540 2185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 2140 0 0 {name=MAQ
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 2170 0 1 {name=l165 sig_type=std_logic lab=fastrb}
C {devices/lab_pin.sym} 880 2140 0 0 {name=l166 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 920 2110 0 1 {name=l167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 2140 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {NAND, minimum} 840 2185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2140 0 0 {name=MAN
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
C {devices/lab_pin.sym} 1220 2110 0 1 {name=l169 sig_type=std_logic lab=fastrb}
C {devices/lab_pin.sym} 1180 2140 0 0 {name=l170 sig_type=std_logic lab=fastd}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l171 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1220 2140 0 1 {name=l172 sig_type=std_logic lab=vss}
T {NAND, twice minimum for the stack} 1140 2185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2140 0 0 {name=MAM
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
C {devices/lab_pin.sym} 1520 2110 0 1 {name=l173 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1480 2140 0 0 {name=l174 sig_type=std_logic lab=range}
C {devices/lab_pin.sym} 1520 2170 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 2140 0 1 {name=l176 sig_type=std_logic lab=vss}
T {NAND, as MAN} 1440 2185 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2380 0 0 {name=MEP
L=0.15
W=1
nf=1
mult=1
ad=0.29 as=0.29
pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 2410 0 1 {name=l177 sig_type=std_logic lab=fastr}
C {devices/lab_pin.sym} -20 2380 0 0 {name=l178 sig_type=std_logic lab=fastrb}
C {devices/lab_pin.sym} 20 2350 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2380 0 1 {name=l180 sig_type=std_logic lab=vdd}
T {minimum inverter} -60 2425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2380 0 0 {name=MEN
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
C {devices/lab_pin.sym} 320 2350 0 1 {name=l181 sig_type=std_logic lab=fastr}
C {devices/lab_pin.sym} 280 2380 0 0 {name=l182 sig_type=std_logic lab=fastrb}
C {devices/lab_pin.sym} 320 2410 0 1 {name=l183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 2380 0 1 {name=l184 sig_type=std_logic lab=vss}
T {minimum inverter} 240 2425 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2380 0 0 {name=MSP
L=0.15
W=20
nf=1
mult=1
ad=5.8 as=5.8
pd=40.58 ps=40.58
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 2410 0 1 {name=l185 sig_type=std_logic lab=vbps}
C {devices/lab_pin.sym} 580 2380 0 0 {name=l186 sig_type=std_logic lab=fastrb}
C {devices/lab_pin.sym} 620 2350 0 1 {name=l187 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 2380 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {bypasses MTP and MTN, a fifth of their resistance} 540 2425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2380 0 0 {name=MSN
L=0.15
W=5
nf=1
mult=1
ad=1.45 as=1.45
pd=10.58 ps=10.58
nrd=0.058 nrs=0.058
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 2350 0 1 {name=l189 sig_type=std_logic lab=vbps}
C {devices/lab_pin.sym} 880 2380 0 0 {name=l190 sig_type=std_logic lab=fastr}
C {devices/lab_pin.sym} 920 2410 0 1 {name=l191 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 2380 0 1 {name=l192 sig_type=std_logic lab=vss}
T {as MSP} 840 2425 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 150 0 0 {name=CNC model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 120 0 1 {name=l193 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1650 180 0 1 {name=l194 sig_type=std_logic lab=vss}
T {3.2 pF, vbnc kept quiet against vss, also while fast is high} 1590 195 0 0 0.2 0.2 {}
T {Generated by scripts/draw_bias_dac.py.} -700 -1040 0 0 0.3 0.3 {}
