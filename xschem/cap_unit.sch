v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -20 0 0 {name=p1 lab=top sim_pinnumber=1}
C {iopin.sym} -320 20 0 0 {name=p2 lab=bot sim_pinnumber=2}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X}
N 0 -30 0 -60 {lab=top}
C {lab_pin.sym} 0 -60 2 0 {name=l1 lab=top}
N 0 30 0 60 {lab=bot}
C {lab_pin.sym} 0 60 2 0 {name=l2 lab=bot}
T {Unit capacitor of the array, one cap_cmim of 2.5 um x 2.5 um.} -340 -170 0 0 0.3 0.3 {}
T {The top plate (PLUS, TopMetal1) is top and the bottom plate (MINUS, Metal5) is bot.} -340 -140 0 0 0.3 0.3 {}
T {The size is set on the device instance in numbers, since LVS reads w and l from the device line.} -340 -110 0 0 0.3 0.3 {}
