v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -120 0 0 {name=p1 lab=a sim_pinnumber=1}
C {iopin.sym} -320 -80 0 0 {name=p2 lab=b sim_pinnumber=2}
C {ipin.sym} -320 -40 0 0 {name=p3 lab=g sim_pinnumber=3}
C {iopin.sym} -320 0 0 0 {name=p4 lab=vss sim_pinnumber=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1
l=\{l\}
w=\{w\}
ng=\{ng\}
m=1
model=sg13_hv_nmos
spiceprefix=X}
N -60 0 -20 0 {lab=g}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=g}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 2 0 {name=l2 lab=vss}
N 20 -30 20 -60 {lab=b}
C {lab_pin.sym} 20 -60 2 0 {name=l3 lab=b}
N 20 30 20 60 {lab=a}
C {lab_pin.sym} 20 60 2 0 {name=l4 lab=a}
T {nMOS switch with its source on a and drain on b, as the layout's source and drain straps, and its bulk on vss.} -340 -180 0 0 0.3 0.3 {}
T {The sizes are the symbol's parameters w, l and ng, passed as SPICE parameters.} -340 -150 0 0 0.3 0.3 {}
