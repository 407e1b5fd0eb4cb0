v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -120 0 0 {name=p1 lab=ref sim_pinnumber=1}
C {iopin.sym} -320 -80 0 0 {name=p2 lab=out sim_pinnumber=2}
C {iopin.sym} -320 -40 0 0 {name=p3 lab=vdd sim_pinnumber=3}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mref
l=\{l\}
w=\{w\}
ng=\{ng\}
m=\{reference\}
model=sg13_hv_pmos
spiceprefix=X}
N -20 0 -60 0 {lab=ref}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=ref}
N 20 0 60 0 {lab=vdd}
C {lab_pin.sym} 60 0 2 0 {name=l2 lab=vdd}
N 20 -30 20 -60 {lab=vdd}
C {lab_pin.sym} 20 -60 2 0 {name=l3 lab=vdd}
N 20 30 20 60 {lab=ref}
C {lab_pin.sym} 20 60 2 0 {name=l4 lab=ref}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=Mout
l=\{l\}
w=\{w\}
ng=\{ng\}
m=\{output\}
model=sg13_hv_pmos
spiceprefix=X}
N 180 0 140 0 {lab=ref}
C {lab_pin.sym} 140 0 0 0 {name=l5 lab=ref}
N 220 0 260 0 {lab=vdd}
C {lab_pin.sym} 260 0 2 0 {name=l6 lab=vdd}
N 220 -30 220 -60 {lab=vdd}
C {lab_pin.sym} 220 -60 2 0 {name=l7 lab=vdd}
N 220 30 220 60 {lab=out}
C {lab_pin.sym} 220 60 2 0 {name=l8 lab=out}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=Mdummy
l=\{l\}
w=\{w/ng\}
ng=1
m=2
model=sg13_hv_pmos
spiceprefix=X}
N 380 0 340 0 {lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l9 lab=vdd}
N 420 0 460 0 {lab=vdd}
C {lab_pin.sym} 460 0 2 0 {name=l10 lab=vdd}
N 420 -30 420 -60 {lab=vdd}
C {lab_pin.sym} 420 -60 2 0 {name=l11 lab=vdd}
N 420 30 420 60 {lab=vdd}
C {lab_pin.sym} 420 60 2 0 {name=l12 lab=vdd}
T {pMOS current mirror. Mref is diode-connected on ref, and Mout gives out. Both have their sources and bulk on vdd.} -340 -240 0 0 0.3 0.3 {}
T {A unit is w, l and ng, and reference and output count the units of Mref and Mout (m).} -340 -210 0 0 0.3 0.3 {}
T {Mdummy stands for the two dummy fingers at the ends of the row, one finger of w/ng each, all terminals on vdd.} -340 -180 0 0 0.3 0.3 {}
