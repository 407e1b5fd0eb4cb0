v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
B 5 -42.5 -222.5 -37.5 -217.5 {name=dacp dir=inout}
L 4 -40 -220 -40 -200 {}
T {dacp} -40 -197 0 0 0.2 0.2 {layer=7 hcenter=true}
B 5 37.5 -222.5 42.5 -217.5 {name=dacn dir=inout}
L 4 40 -220 40 -200 {}
T {dacn} 40 -197 0 0 0.2 0.2 {layer=7 hcenter=true}
B 5 -102.5 -162.5 -97.5 -157.5 {name=c1a_p dir=inout}
L 4 -100 -160 -80 -160 {}
T {c1a_p} -76 -166 0 0 0.15 0.15 {layer=7}
B 5 -102.5 -142.5 -97.5 -137.5 {name=c1b_p dir=inout}
L 4 -100 -140 -80 -140 {}
T {c1b_p} -76 -146 0 0 0.15 0.15 {layer=7}
B 5 -102.5 -122.5 -97.5 -117.5 {name=c2a_p dir=inout}
L 4 -100 -120 -80 -120 {}
T {c2a_p} -76 -126 0 0 0.15 0.15 {layer=7}
B 5 -102.5 -102.5 -97.5 -97.5 {name=c2b_p dir=inout}
L 4 -100 -100 -80 -100 {}
T {c2b_p} -76 -106 0 0 0.15 0.15 {layer=7}
B 5 -102.5 -82.5 -97.5 -77.5 {name=c3a_p dir=inout}
L 4 -100 -80 -80 -80 {}
T {c3a_p} -76 -86 0 0 0.15 0.15 {layer=7}
B 5 -102.5 -62.5 -97.5 -57.5 {name=c3b_p dir=inout}
L 4 -100 -60 -80 -60 {}
T {c3b_p} -76 -66 0 0 0.15 0.15 {layer=7}
B 5 -102.5 -42.5 -97.5 -37.5 {name=c4a_p dir=inout}
L 4 -100 -40 -80 -40 {}
T {c4a_p} -76 -46 0 0 0.15 0.15 {layer=7}
B 5 -102.5 -22.5 -97.5 -17.5 {name=c4b_p dir=inout}
L 4 -100 -20 -80 -20 {}
T {c4b_p} -76 -26 0 0 0.15 0.15 {layer=7}
B 5 -102.5 -2.5 -97.5 2.5 {name=c5a_p dir=inout}
L 4 -100 0 -80 0 {}
T {c5a_p} -76 -6 0 0 0.15 0.15 {layer=7}
B 5 -102.5 17.5 -97.5 22.5 {name=c5b_p dir=inout}
L 4 -100 20 -80 20 {}
T {c5b_p} -76 14 0 0 0.15 0.15 {layer=7}
B 5 -102.5 37.5 -97.5 42.5 {name=c6_p dir=inout}
L 4 -100 40 -80 40 {}
T {c6_p} -76 34 0 0 0.15 0.15 {layer=7}
B 5 -102.5 57.5 -97.5 62.5 {name=c7_p dir=inout}
L 4 -100 60 -80 60 {}
T {c7_p} -76 54 0 0 0.15 0.15 {layer=7}
B 5 -102.5 77.5 -97.5 82.5 {name=c8_p dir=inout}
L 4 -100 80 -80 80 {}
T {c8_p} -76 74 0 0 0.15 0.15 {layer=7}
B 5 -102.5 97.5 -97.5 102.5 {name=c9_p dir=inout}
L 4 -100 100 -80 100 {}
T {c9_p} -76 94 0 0 0.15 0.15 {layer=7}
B 5 -102.5 117.5 -97.5 122.5 {name=cd_p dir=inout}
L 4 -100 120 -80 120 {}
T {cd_p} -76 114 0 0 0.15 0.15 {layer=7}
B 5 97.5 -162.5 102.5 -157.5 {name=c1a_n dir=inout}
L 4 100 -160 80 -160 {}
T {c1a_n} 76 -166 0 1 0.15 0.15 {layer=7}
B 5 97.5 -142.5 102.5 -137.5 {name=c1b_n dir=inout}
L 4 100 -140 80 -140 {}
T {c1b_n} 76 -146 0 1 0.15 0.15 {layer=7}
B 5 97.5 -122.5 102.5 -117.5 {name=c2a_n dir=inout}
L 4 100 -120 80 -120 {}
T {c2a_n} 76 -126 0 1 0.15 0.15 {layer=7}
B 5 97.5 -102.5 102.5 -97.5 {name=c2b_n dir=inout}
L 4 100 -100 80 -100 {}
T {c2b_n} 76 -106 0 1 0.15 0.15 {layer=7}
B 5 97.5 -82.5 102.5 -77.5 {name=c3a_n dir=inout}
L 4 100 -80 80 -80 {}
T {c3a_n} 76 -86 0 1 0.15 0.15 {layer=7}
B 5 97.5 -62.5 102.5 -57.5 {name=c3b_n dir=inout}
L 4 100 -60 80 -60 {}
T {c3b_n} 76 -66 0 1 0.15 0.15 {layer=7}
B 5 97.5 -42.5 102.5 -37.5 {name=c4a_n dir=inout}
L 4 100 -40 80 -40 {}
T {c4a_n} 76 -46 0 1 0.15 0.15 {layer=7}
B 5 97.5 -22.5 102.5 -17.5 {name=c4b_n dir=inout}
L 4 100 -20 80 -20 {}
T {c4b_n} 76 -26 0 1 0.15 0.15 {layer=7}
B 5 97.5 -2.5 102.5 2.5 {name=c5a_n dir=inout}
L 4 100 0 80 0 {}
T {c5a_n} 76 -6 0 1 0.15 0.15 {layer=7}
B 5 97.5 17.5 102.5 22.5 {name=c5b_n dir=inout}
L 4 100 20 80 20 {}
T {c5b_n} 76 14 0 1 0.15 0.15 {layer=7}
B 5 97.5 37.5 102.5 42.5 {name=c6_n dir=inout}
L 4 100 40 80 40 {}
T {c6_n} 76 34 0 1 0.15 0.15 {layer=7}
B 5 97.5 57.5 102.5 62.5 {name=c7_n dir=inout}
L 4 100 60 80 60 {}
T {c7_n} 76 54 0 1 0.15 0.15 {layer=7}
B 5 97.5 77.5 102.5 82.5 {name=c8_n dir=inout}
L 4 100 80 80 80 {}
T {c8_n} 76 74 0 1 0.15 0.15 {layer=7}
B 5 97.5 97.5 102.5 102.5 {name=c9_n dir=inout}
L 4 100 100 80 100 {}
T {c9_n} 76 94 0 1 0.15 0.15 {layer=7}
B 5 97.5 117.5 102.5 122.5 {name=cd_n dir=inout}
L 4 100 120 80 120 {}
T {cd_n} 76 114 0 1 0.15 0.15 {layer=7}
B 5 -2.5 217.5 2.5 222.5 {name=vss dir=inout}
L 4 0 220 0 200 {}
T {vss} 0 183 0 0 0.2 0.2 {layer=7 hcenter=true}
T {@name} 85 -235 0 0 0.2 0.2 {}
T {@symname} 85 205 0 0 0.2 0.2 {}
T {p: top dacp} -30 130 0 0 0.15 0.15 {layer=13}
T {n: top dacn} -30 145 0 0 0.15 0.15 {layer=13}
