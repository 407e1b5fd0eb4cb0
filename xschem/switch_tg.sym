v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname w_n=@w_n l_n=@l_n ng_n=@ng_n w_p=@w_p l_p=@l_p ng_p=@ng_p"
template="name=x1 w_n=6u l_n=0.45u ng_n=6 w_p=12u l_p=0.45u ng_p=12"}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
L 4 -60 0 -40 0 {}
T {a} -36 -6 0 0 0.2 0.2 {layer=7}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
L 4 60 0 40 0 {}
T {b} 36 -6 0 1 0.2 0.2 {layer=7}
B 5 -22.5 -72.5 -17.5 -67.5 {name=g dir=in}
L 4 -20 -70 -20 -50 {}
T {g} -20 -47 0 0 0.2 0.2 {layer=7 hcenter=true}
B 5 -22.5 67.5 -17.5 72.5 {name=gb dir=in}
L 4 -20 70 -20 50 {}
T {gb} -20 35 0 0 0.2 0.2 {layer=7 hcenter=true}
B 5 17.5 -72.5 22.5 -67.5 {name=vdd dir=inout}
L 4 20 -70 20 -50 {}
T {vdd} 20 -47 0 0 0.2 0.2 {layer=7 hcenter=true}
B 5 17.5 67.5 22.5 72.5 {name=vss dir=inout}
L 4 20 70 20 50 {}
T {vss} 20 35 0 0 0.2 0.2 {layer=7 hcenter=true}
T {@name} 45 -65 0 0 0.2 0.2 {}
T {@symname} 45 52 0 0 0.2 0.2 {}
T {n @w_n / @l_n ng=@ng_n} 45 -30 0 0 0.15 0.15 {layer=13}
T {p @w_p / @l_p ng=@ng_p} 45 20 0 0 0.15 0.15 {layer=13}
