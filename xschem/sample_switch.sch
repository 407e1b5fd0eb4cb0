v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -120 0 0 {name=p1 lab=vin sim_pinnumber=1}
C {iopin.sym} -320 -80 0 0 {name=p2 lab=vtop sim_pinnumber=2}
C {ipin.sym} -320 -40 0 0 {name=p3 lab=clk sim_pinnumber=3}
C {ipin.sym} -320 0 0 0 {name=p4 lab=clkb sim_pinnumber=4}
C {iopin.sym} -320 40 0 0 {name=p5 lab=vdd sim_pinnumber=5}
C {iopin.sym} -320 80 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=M1
l=0.45u
w=6u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
N -60 -80 -20 -80 {lab=clk}
C {lab_pin.sym} -60 -80 0 0 {name=l1 lab=clk}
N 20 -80 60 -80 {lab=vss}
C {lab_pin.sym} 60 -80 2 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=M2
l=0.40u
w=14u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
N -60 80 -20 80 {lab=clkb}
C {lab_pin.sym} -60 80 0 0 {name=l3 lab=clkb}
N 20 80 60 80 {lab=vdd}
C {lab_pin.sym} 60 80 2 0 {name=l4 lab=vdd}
N 20 -110 20 -140 {lab=vtop}
C {lab_pin.sym} 20 -140 2 0 {name=l5 lab=vtop}
N 20 110 20 140 {lab=vtop}
C {lab_pin.sym} 20 140 2 0 {name=l6 lab=vtop}
N 20 -50 20 0 {lab=vin}
N 20 0 20 50 {lab=vin}
N 20 0 140 0 {lab=vin}
C {lab_pin.sym} 140 0 2 0 {name=l7 lab=vin}
T {Sample switch, the transmission gate of switch_tg from vin to the array's top plate vtop.} -340 -290 0 0 0.3 0.3 {}
T {Both sources are on vin and both drains on vtop, as the layout's source and drain straps.} -340 -260 0 0 0.3 0.3 {}
T {Sizes are set on the device instances in numbers, since LVS reads w, l and ng from each device line.} -340 -230 0 0 0.3 0.3 {}
