v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -320 -120 0 0 {name=p1 lab=ctl sim_pinnumber=1}
C {iopin.sym} -320 -80 0 0 {name=p2 lab=out sim_pinnumber=2}
C {iopin.sym} -320 -40 0 0 {name=p3 lab=vref sim_pinnumber=3}
C {iopin.sym} -320 0 0 0 {name=p4 lab=vss sim_pinnumber=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=M2
l=\{l_p\}
w=\{w_p\}
ng=\{ng_p\}
m=1
model=sg13_hv_pmos
spiceprefix=X}
N -60 -80 -20 -80 {lab=ctl}
C {lab_pin.sym} -60 -80 0 0 {name=l1 lab=ctl}
N 20 -80 60 -80 {lab=vref}
C {lab_pin.sym} 60 -80 2 0 {name=l2 lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=M1
l=\{l_n\}
w=\{w_n\}
ng=\{ng_n\}
m=1
model=sg13_hv_nmos
spiceprefix=X}
N -60 80 -20 80 {lab=ctl}
C {lab_pin.sym} -60 80 0 0 {name=l3 lab=ctl}
N 20 80 60 80 {lab=vss}
C {lab_pin.sym} 60 80 2 0 {name=l4 lab=vss}
N 20 -110 20 -140 {lab=vref}
C {lab_pin.sym} 20 -140 2 0 {name=l5 lab=vref}
N 20 110 20 140 {lab=vss}
C {lab_pin.sym} 20 140 2 0 {name=l6 lab=vss}
N 20 -50 20 0 {lab=out}
N 20 0 20 50 {lab=out}
N 20 0 140 0 {lab=out}
C {lab_pin.sym} 140 0 2 0 {name=l7 lab=out}
T {Bottom-plate driver, sized by the parameters w_n, l_n, ng_n and w_p, l_p, ng_p of its symbol.} -340 -320 0 0 0.3 0.3 {}
T {With ctl low the pMOS M2 (source and bulk on vref) pulls out to vref, with ctl high the nMOS M1 (source and bulk on vss) pulls it to vss.} -340 -290 0 0 0.3 0.3 {}
T {The nMOS length is named l_n, because ngspice reads ln as the natural logarithm.} -340 -260 0 0 0.3 0.3 {}
