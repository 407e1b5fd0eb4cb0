v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname w=@w l=@l ng=@ng reference=@reference output=@output"
template="name=x1 w=1u l=1u ng=1 reference=1 output=4"}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=ref dir=inout}
L 4 -60 0 -40 0 {}
T {ref} -36 -6 0 0 0.2 0.2 {layer=7}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=inout}
L 4 60 0 40 0 {}
T {out} 36 -6 0 1 0.2 0.2 {layer=7}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
L 4 0 -50 0 -30 {}
T {vdd} 0 -27 0 0 0.2 0.2 {layer=7 hcenter=true}
T {@name} 45 -45 0 0 0.2 0.2 {}
T {@symname} 45 32 0 0 0.2 0.2 {}
T {@w / @l ng=@ng} 45 -24 0 0 0.15 0.15 {layer=13}
T {@reference : @output} 45 -10 0 0 0.15 0.15 {layer=13}
