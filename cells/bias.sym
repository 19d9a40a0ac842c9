v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* bias.sym   symbol of the bias generator
* ==============================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 200 80 200 {}
L 4 -80 -20 -80 200 {}
L 4 80 -20 80 200 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=itune dir=inout}
T {itune} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=range dir=inout}
T {range} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=fast dir=inout}
T {fast} -75 34 0 0 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vbp dir=inout}
T {vbp} -75 54 0 0 0.2 0.2 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=vbps dir=inout}
T {vbps} -75 74 0 0 0.2 0.2 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=vbpc dir=inout}
T {vbpc} -75 94 0 0 0.2 0.2 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=vbpcs dir=inout}
T {vbpcs} -75 114 0 0 0.2 0.2 {}
L 7 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=vbnc dir=inout}
T {vbnc} -75 134 0 0 0.2 0.2 {}
L 7 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=vdd dir=inout}
T {vdd} -75 154 0 0 0.2 0.2 {}
L 7 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=vss dir=inout}
T {vss} -75 174 0 0 0.2 0.2 {}
T {@symname} -40 210 0 0 0.3 0.3 {}
T {@name} 85 -35 0 0 0.2 0.2 {}
