v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -100 -320 100 -320 {}
L 4 100 -320 100 320 {}
L 4 100 320 -100 320 {}
L 4 -100 320 -100 -320 {}
B 5 -42.5 -342.5 -37.5 -337.5 {name=dacp dir=inout}
L 4 -40 -340 -40 -320 {}
T {dacp} -40 -317 0 0 0.2 0.2 {layer=7 hcenter=true}
B 5 37.5 -342.5 42.5 -337.5 {name=dacn dir=inout}
L 4 40 -340 40 -320 {}
T {dacn} 40 -317 0 0 0.2 0.2 {layer=7 hcenter=true}
B 5 -42.5 337.5 -37.5 342.5 {name=vref dir=inout}
L 4 -40 340 -40 320 {}
T {vref} -40 303 0 0 0.2 0.2 {layer=7 hcenter=true}
B 5 37.5 337.5 42.5 342.5 {name=vss dir=inout}
L 4 40 340 40 320 {}
T {vss} 40 303 0 0 0.2 0.2 {layer=7 hcenter=true}
B 5 -122.5 -262.5 -117.5 -257.5 {name=ctl_c1a_p dir=in}
L 4 -120 -260 -100 -260 {}
T {ctl_c1a_p} -96 -266 0 0 0.15 0.15 {layer=7}
B 5 -122.5 -222.5 -117.5 -217.5 {name=ctl_c1b_p dir=in}
L 4 -120 -220 -100 -220 {}
T {ctl_c1b_p} -96 -226 0 0 0.15 0.15 {layer=7}
B 5 -122.5 -182.5 -117.5 -177.5 {name=ctl_c2a_p dir=in}
L 4 -120 -180 -100 -180 {}
T {ctl_c2a_p} -96 -186 0 0 0.15 0.15 {layer=7}
B 5 -122.5 -142.5 -117.5 -137.5 {name=ctl_c2b_p dir=in}
L 4 -120 -140 -100 -140 {}
T {ctl_c2b_p} -96 -146 0 0 0.15 0.15 {layer=7}
B 5 -122.5 -102.5 -117.5 -97.5 {name=ctl_c3a_p dir=in}
L 4 -120 -100 -100 -100 {}
T {ctl_c3a_p} -96 -106 0 0 0.15 0.15 {layer=7}
B 5 -122.5 -62.5 -117.5 -57.5 {name=ctl_c3b_p dir=in}
L 4 -120 -60 -100 -60 {}
T {ctl_c3b_p} -96 -66 0 0 0.15 0.15 {layer=7}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ctl_c4a_p dir=in}
L 4 -120 -20 -100 -20 {}
T {ctl_c4a_p} -96 -26 0 0 0.15 0.15 {layer=7}
B 5 -122.5 17.5 -117.5 22.5 {name=ctl_c4b_p dir=in}
L 4 -120 20 -100 20 {}
T {ctl_c4b_p} -96 14 0 0 0.15 0.15 {layer=7}
B 5 -122.5 57.5 -117.5 62.5 {name=ctl_c5a_p dir=in}
L 4 -120 60 -100 60 {}
T {ctl_c5a_p} -96 54 0 0 0.15 0.15 {layer=7}
B 5 -122.5 97.5 -117.5 102.5 {name=ctl_c5b_p dir=in}
L 4 -120 100 -100 100 {}
T {ctl_c5b_p} -96 94 0 0 0.15 0.15 {layer=7}
B 5 -122.5 137.5 -117.5 142.5 {name=ctl_c6_p dir=in}
L 4 -120 140 -100 140 {}
T {ctl_c6_p} -96 134 0 0 0.15 0.15 {layer=7}
B 5 -122.5 177.5 -117.5 182.5 {name=ctl_c7_p dir=in}
L 4 -120 180 -100 180 {}
T {ctl_c7_p} -96 174 0 0 0.15 0.15 {layer=7}
B 5 -122.5 217.5 -117.5 222.5 {name=ctl_c8_p dir=in}
L 4 -120 220 -100 220 {}
T {ctl_c8_p} -96 214 0 0 0.15 0.15 {layer=7}
B 5 -122.5 257.5 -117.5 262.5 {name=ctl_c9_p dir=in}
L 4 -120 260 -100 260 {}
T {ctl_c9_p} -96 254 0 0 0.15 0.15 {layer=7}
B 5 117.5 -262.5 122.5 -257.5 {name=ctl_c1a_n dir=in}
L 4 120 -260 100 -260 {}
T {ctl_c1a_n} 96 -266 0 1 0.15 0.15 {layer=7}
B 5 117.5 -222.5 122.5 -217.5 {name=ctl_c1b_n dir=in}
L 4 120 -220 100 -220 {}
T {ctl_c1b_n} 96 -226 0 1 0.15 0.15 {layer=7}
B 5 117.5 -182.5 122.5 -177.5 {name=ctl_c2a_n dir=in}
L 4 120 -180 100 -180 {}
T {ctl_c2a_n} 96 -186 0 1 0.15 0.15 {layer=7}
B 5 117.5 -142.5 122.5 -137.5 {name=ctl_c2b_n dir=in}
L 4 120 -140 100 -140 {}
T {ctl_c2b_n} 96 -146 0 1 0.15 0.15 {layer=7}
B 5 117.5 -102.5 122.5 -97.5 {name=ctl_c3a_n dir=in}
L 4 120 -100 100 -100 {}
T {ctl_c3a_n} 96 -106 0 1 0.15 0.15 {layer=7}
B 5 117.5 -62.5 122.5 -57.5 {name=ctl_c3b_n dir=in}
L 4 120 -60 100 -60 {}
T {ctl_c3b_n} 96 -66 0 1 0.15 0.15 {layer=7}
B 5 117.5 -22.5 122.5 -17.5 {name=ctl_c4a_n dir=in}
L 4 120 -20 100 -20 {}
T {ctl_c4a_n} 96 -26 0 1 0.15 0.15 {layer=7}
B 5 117.5 17.5 122.5 22.5 {name=ctl_c4b_n dir=in}
L 4 120 20 100 20 {}
T {ctl_c4b_n} 96 14 0 1 0.15 0.15 {layer=7}
B 5 117.5 57.5 122.5 62.5 {name=ctl_c5a_n dir=in}
L 4 120 60 100 60 {}
T {ctl_c5a_n} 96 54 0 1 0.15 0.15 {layer=7}
B 5 117.5 97.5 122.5 102.5 {name=ctl_c5b_n dir=in}
L 4 120 100 100 100 {}
T {ctl_c5b_n} 96 94 0 1 0.15 0.15 {layer=7}
B 5 117.5 137.5 122.5 142.5 {name=ctl_c6_n dir=in}
L 4 120 140 100 140 {}
T {ctl_c6_n} 96 134 0 1 0.15 0.15 {layer=7}
B 5 117.5 177.5 122.5 182.5 {name=ctl_c7_n dir=in}
L 4 120 180 100 180 {}
T {ctl_c7_n} 96 174 0 1 0.15 0.15 {layer=7}
B 5 117.5 217.5 122.5 222.5 {name=ctl_c8_n dir=in}
L 4 120 220 100 220 {}
T {ctl_c8_n} 96 214 0 1 0.15 0.15 {layer=7}
B 5 117.5 257.5 122.5 262.5 {name=ctl_c9_n dir=in}
L 4 120 260 100 260 {}
T {ctl_c9_n} 96 254 0 1 0.15 0.15 {layer=7}
T {@name} 105 -355 0 0 0.2 0.2 {}
T {@symname} 105 325 0 0 0.2 0.2 {}
