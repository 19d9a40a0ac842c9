v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname nsrc=@nsrc w2=@w2 m1=@m1 m2=@m2 m3=@m3 m4=@m4 ntot=@ntot mrest=@mrest"
template="name=x1 nsrc=2 w2=1 m1=1 m2=1 m3=1 m4=1 ntot=10 mrest=6"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 380 -60 380 -60 -20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=x dir=inout}
L 4 -80 0 -60 0 {}
T {x} -55 -6 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=o1 dir=inout}
L 4 -80 20 -60 20 {}
T {o1} -55 14 0 0 0.2 0.2 {}
B 5 -62.5 37.5 -57.5 42.5 {name=o2 dir=inout}
L 4 -80 40 -60 40 {}
T {o2} -55 34 0 0 0.2 0.2 {}
B 5 -62.5 57.5 -57.5 62.5 {name=k1 dir=inout}
L 4 -80 60 -60 60 {}
T {k1} -55 54 0 0 0.2 0.2 {}
B 5 -62.5 77.5 -57.5 82.5 {name=k2 dir=inout}
L 4 -80 80 -60 80 {}
T {k2} -55 74 0 0 0.2 0.2 {}
B 5 -62.5 97.5 -57.5 102.5 {name=k3 dir=inout}
L 4 -80 100 -60 100 {}
T {k3} -55 94 0 0 0.2 0.2 {}
B 5 -62.5 117.5 -57.5 122.5 {name=k4 dir=inout}
L 4 -80 120 -60 120 {}
T {k4} -55 114 0 0 0.2 0.2 {}
B 5 -62.5 137.5 -57.5 142.5 {name=rest dir=inout}
L 4 -80 140 -60 140 {}
T {rest} -55 134 0 0 0.2 0.2 {}
B 5 -62.5 157.5 -57.5 162.5 {name=h2 dir=inout}
L 4 -80 160 -60 160 {}
T {h2} -55 154 0 0 0.2 0.2 {}
B 5 -62.5 177.5 -57.5 182.5 {name=vbp dir=inout}
L 4 -80 180 -60 180 {}
T {vbp} -55 174 0 0 0.2 0.2 {}
B 5 -62.5 197.5 -57.5 202.5 {name=vbps dir=inout}
L 4 -80 200 -60 200 {}
T {vbps} -55 194 0 0 0.2 0.2 {}
B 5 -62.5 217.5 -57.5 222.5 {name=vbpc dir=inout}
L 4 -80 220 -60 220 {}
T {vbpc} -55 214 0 0 0.2 0.2 {}
B 5 -62.5 237.5 -57.5 242.5 {name=vbpcs dir=inout}
L 4 -80 240 -60 240 {}
T {vbpcs} -55 234 0 0 0.2 0.2 {}
B 5 -62.5 257.5 -57.5 262.5 {name=vbnc dir=inout}
L 4 -80 260 -60 260 {}
T {vbnc} -55 254 0 0 0.2 0.2 {}
B 5 -62.5 277.5 -57.5 282.5 {name=range dir=inout}
L 4 -80 280 -60 280 {}
T {range} -55 274 0 0 0.2 0.2 {}
B 5 -62.5 297.5 -57.5 302.5 {name=width1 dir=inout}
L 4 -80 300 -60 300 {}
T {width1} -55 294 0 0 0.2 0.2 {}
B 5 -62.5 317.5 -57.5 322.5 {name=width0 dir=inout}
L 4 -80 320 -60 320 {}
T {width0} -55 314 0 0 0.2 0.2 {}
B 5 -62.5 337.5 -57.5 342.5 {name=vdd dir=inout}
L 4 -80 340 -60 340 {}
T {vdd} -55 334 0 0 0.2 0.2 {}
B 5 -62.5 357.5 -57.5 362.5 {name=vss dir=inout}
L 4 -80 360 -60 360 {}
T {vss} -55 354 0 0 0.2 0.2 {}
T {@symname} -55 385 0 0 0.25 0.25 {}
T {@name} -55 -35 0 0 0.25 0.25 {}
