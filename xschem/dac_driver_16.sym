v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 20 0 {}
L 4 -30 30 20 0 {}
A 4 25 0 5 0 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=ctl dir=in}
L 4 -60 0 -30 0 {}
T {ctl} -57 -14 0 0 0.2 0.2 {layer=7}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=inout}
L 4 60 0 30 0 {}
T {out} 57 -14 0 1 0.2 0.2 {layer=7}
B 5 -2.5 -52.5 2.5 -47.5 {name=vref dir=inout}
L 4 0 -50 0 -12 {}
T {vref} 4 -46 0 0 0.2 0.2 {layer=7}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 0 50 0 12 {}
T {vss} 4 34 0 0 0.2 0.2 {layer=7}
T {@name} -60 -50 0 0 0.2 0.2 {}
T {@symname} -60 40 0 0 0.2 0.2 {}
T {n 0.3u / 0.45u ng=1} 40 -32 0 0 0.15 0.15 {layer=13}
T {p 0.75u / 0.40u ng=1} 40 12 0 0 0.15 0.15 {layer=13}
