v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -20 -20 20 -20 {}
L 4 20 -20 20 20 {}
L 4 20 20 -20 20 {}
L 4 -20 20 -20 -20 {}
L 4 -12 -12 12 -12 {}
L 4 12 -12 12 12 {}
L 4 12 12 -12 12 {}
L 4 -12 12 -12 -12 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=tie dir=inout}
L 4 -40 0 -20 0 {}
T {tie} -16 -6 0 0 0.2 0.2 {layer=7}
T {@name} -20 -37 0 0 0.2 0.2 {}
T {@symname} -20 24 0 0 0.2 0.2 {}
T {p+} 0 -6 0 0 0.2 0.2 {hcenter=true}
