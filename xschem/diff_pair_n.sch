v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -320 -120 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {ipin.sym} -320 -80 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {iopin.sym} -320 -40 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {iopin.sym} -320 0 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {iopin.sym} -320 40 0 0 {name=p5 lab=tail sim_pinnumber=5}
C {iopin.sym} -320 80 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mp
l=\{l\}
w=\{w\}
ng=\{ng\}
m=\{units\}
model=sg13_hv_nmos
spiceprefix=X}
N -20 0 -60 0 {lab=inp}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=inp}
N 20 0 60 0 {lab=vss}
C {lab_pin.sym} 60 0 2 0 {name=l2 lab=vss}
N 20 -30 20 -60 {lab=outp}
C {lab_pin.sym} 20 -60 2 0 {name=l3 lab=outp}
N 20 30 20 60 {lab=tail}
C {lab_pin.sym} 20 60 2 0 {name=l4 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=Mn
l=\{l\}
w=\{w\}
ng=\{ng\}
m=\{units\}
model=sg13_hv_nmos
spiceprefix=X}
N 180 0 140 0 {lab=inn}
C {lab_pin.sym} 140 0 0 0 {name=l5 lab=inn}
N 220 0 260 0 {lab=vss}
C {lab_pin.sym} 260 0 2 0 {name=l6 lab=vss}
N 220 -30 220 -60 {lab=outn}
C {lab_pin.sym} 220 -60 2 0 {name=l7 lab=outn}
N 220 30 220 60 {lab=tail}
C {lab_pin.sym} 220 60 2 0 {name=l8 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=Mdummy
l=\{l\}
w=\{w/ng\}
ng=1
m=\{dummies\}
model=sg13_hv_nmos
spiceprefix=X}
N 380 0 340 0 {lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l9 lab=vss}
N 420 0 460 0 {lab=vss}
C {lab_pin.sym} 460 0 2 0 {name=l10 lab=vss}
N 420 -30 420 -60 {lab=vss}
C {lab_pin.sym} 420 -60 2 0 {name=l11 lab=vss}
N 420 30 420 60 {lab=vss}
C {lab_pin.sym} 420 60 2 0 {name=l12 lab=vss}
T {nMOS differential pair. Mp has its gate on inp and drain on outp, Mn its gate on inn and drain on outn, and both sources on tail.} -340 -270 0 0 0.3 0.3 {}
T {A unit is w, l and ng, and units counts the units of each half (m). The bulk is vss.} -340 -240 0 0 0.3 0.3 {}
T {Mdummy stands for the dummy fingers, one at each end of every row (two for a row, four for a cross-quad),} -340 -210 0 0 0.3 0.3 {}
T {one finger of w/ng each with all terminals on vss.} -340 -180 0 0 0.3 0.3 {}
