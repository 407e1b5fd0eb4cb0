v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname w=@w l=@l ng=@ng units=@units dummies=@dummies"
template="name=x1 w=1u l=0.45u ng=1 units=2 dummies=2"}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=in}
L 4 -60 -20 -40 -20 {}
T {inp} -36 -26 0 0 0.2 0.2 {layer=7}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=in}
L 4 -60 20 -40 20 {}
T {inn} -36 14 0 0 0.2 0.2 {layer=7}
B 5 57.5 -22.5 62.5 -17.5 {name=outp dir=inout}
L 4 60 -20 40 -20 {}
T {outp} 36 -26 0 1 0.2 0.2 {layer=7}
B 5 57.5 17.5 62.5 22.5 {name=outn dir=inout}
L 4 60 20 40 20 {}
T {outn} 36 14 0 1 0.2 0.2 {layer=7}
B 5 -2.5 -72.5 2.5 -67.5 {name=tail dir=inout}
L 4 0 -70 0 -50 {}
T {tail} 0 -47 0 0 0.2 0.2 {layer=7 hcenter=true}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 70 0 50 {}
T {vss} 0 35 0 0 0.2 0.2 {layer=7 hcenter=true}
T {@name} 45 -65 0 0 0.2 0.2 {}
T {@symname} 45 52 0 0 0.2 0.2 {}
T {@w / @l ng=@ng} 45 -44 0 0 0.15 0.15 {layer=13}
T {@units + @units, @dummies dummies} 45 -30 0 0 0.15 0.15 {layer=13}
