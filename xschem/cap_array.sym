v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname w=@w l=@l ma=@ma mb=@mb md=@md"
template="name=x1 w=2.5e-6 l=2.5e-6 ma=4 mb=4 md=20"}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=top_p dir=inout}
L 4 -20 -80 -20 -60 {}
T {top_p} -20 -57 0 0 0.2 0.2 {layer=7 hcenter=true}
B 5 17.5 -82.5 22.5 -77.5 {name=top_n dir=inout}
L 4 20 -80 20 -60 {}
T {top_n} 20 -57 0 0 0.2 0.2 {layer=7 hcenter=true}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a_p dir=inout}
L 4 -80 -20 -60 -20 {}
T {a_p} -56 -26 0 0 0.2 0.2 {layer=7}
B 5 -82.5 17.5 -77.5 22.5 {name=b_p dir=inout}
L 4 -80 20 -60 20 {}
T {b_p} -56 14 0 0 0.2 0.2 {layer=7}
B 5 77.5 -22.5 82.5 -17.5 {name=a_n dir=inout}
L 4 80 -20 60 -20 {}
T {a_n} 56 -26 0 1 0.2 0.2 {layer=7}
B 5 77.5 17.5 82.5 22.5 {name=b_n dir=inout}
L 4 80 20 60 20 {}
T {b_n} 56 14 0 1 0.2 0.2 {layer=7}
B 5 -2.5 77.5 2.5 82.5 {name=dummy dir=inout}
L 4 0 80 0 60 {}
T {dummy} 0 45 0 0 0.2 0.2 {layer=7 hcenter=true}
T {@name} 65 -75 0 0 0.2 0.2 {}
T {@symname} 65 62 0 0 0.2 0.2 {}
T {unit @w / @l} -55 -5 0 0 0.15 0.15 {layer=13}
T {a @ma  b @mb  dummy @md} -55 30 0 0 0.15 0.15 {layer=13}
