v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname nsrc=@nsrc"
template="name=x1 nsrc=2"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 220 -60 220 -60 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=x dir=inout}
L 4 -80 0 -60 0 {}
T {x} -55 -6 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=o1 dir=inout}
L 4 -80 20 -60 20 {}
T {o1} -55 14 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vbp dir=inout}
L 4 -80 40 -60 40 {}
T {vbp} -55 34 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vbps dir=inout}
L 4 -80 60 -60 60 {}
T {vbps} -55 54 0 0 0.2 0.2 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vbpc dir=inout}
L 4 -80 80 -60 80 {}
T {vbpc} -55 74 0 0 0.2 0.2 {}
B 5 -62.5 97.5 -57.5 102.5 {name=vbpcs dir=inout}
L 4 -80 100 -60 100 {}
T {vbpcs} -55 94 0 0 0.2 0.2 {}
B 5 -62.5 117.5 -57.5 122.5 {name=range dir=inout}
L 4 -80 120 -60 120 {}
T {range} -55 114 0 0 0.2 0.2 {}
B 5 -62.5 137.5 -57.5 142.5 {name=width1 dir=inout}
L 4 -80 140 -60 140 {}
T {width1} -55 134 0 0 0.2 0.2 {}
B 5 -62.5 157.5 -57.5 162.5 {name=width0 dir=inout}
L 4 -80 160 -60 160 {}
T {width0} -55 154 0 0 0.2 0.2 {}
B 5 -62.5 177.5 -57.5 182.5 {name=vdd dir=inout}
L 4 -80 180 -60 180 {}
T {vdd} -55 174 0 0 0.2 0.2 {}
B 5 -62.5 197.5 -57.5 202.5 {name=vss dir=inout}
L 4 -80 200 -60 200 {}
T {vss} -55 194 0 0 0.2 0.2 {}
T {@symname} -55 225 0 0 0.25 0.25 {}
T {@name} -55 -35 0 0 0.25 0.25 {}
