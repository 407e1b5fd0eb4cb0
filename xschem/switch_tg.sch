v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -120 0 0 {name=p1 lab=a sim_pinnumber=1}
C {iopin.sym} -320 -80 0 0 {name=p2 lab=b sim_pinnumber=2}
C {ipin.sym} -320 -40 0 0 {name=p3 lab=g sim_pinnumber=3}
C {ipin.sym} -320 0 0 0 {name=p4 lab=gb sim_pinnumber=4}
C {iopin.sym} -320 40 0 0 {name=p5 lab=vdd sim_pinnumber=5}
C {iopin.sym} -320 80 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=M1
l=\{l_n\}
w=\{w_n\}
ng=\{ng_n\}
m=1
model=sg13_hv_nmos
spiceprefix=X}
N -60 -80 -20 -80 {lab=g}
C {lab_pin.sym} -60 -80 0 0 {name=l1 lab=g}
N 20 -80 60 -80 {lab=vss}
C {lab_pin.sym} 60 -80 2 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 80 0 0 {name=M2
l=\{l_p\}
w=\{w_p\}
ng=\{ng_p\}
m=1
model=sg13_hv_pmos
spiceprefix=X}
N -60 80 -20 80 {lab=gb}
C {lab_pin.sym} -60 80 0 0 {name=l3 lab=gb}
N 20 80 60 80 {lab=vdd}
C {lab_pin.sym} 60 80 2 0 {name=l4 lab=vdd}
N 20 -110 20 -140 {lab=b}
C {lab_pin.sym} 20 -140 2 0 {name=l5 lab=b}
N 20 110 20 140 {lab=b}
C {lab_pin.sym} 20 140 2 0 {name=l6 lab=b}
N 20 -50 20 0 {lab=a}
N 20 0 20 50 {lab=a}
N 20 0 140 0 {lab=a}
C {lab_pin.sym} 140 0 2 0 {name=l7 lab=a}
T {Transmission gate with its sources on a and drains on b, as the layout's source and drain straps.} -340 -320 0 0 0.3 0.3 {}
T {The nMOS M1 has gate g and bulk vss, the pMOS M2 gate gb and bulk vdd.} -340 -290 0 0 0.3 0.3 {}
T {The sizes are the symbol's parameters w_n, l_n, ng_n, w_p, l_p and ng_p, passed as SPICE parameters.} -340 -260 0 0 0.3 0.3 {}
T {None is named ln, since ngspice reads ln as the natural log function.} -340 -230 0 0 0.3 0.3 {}
