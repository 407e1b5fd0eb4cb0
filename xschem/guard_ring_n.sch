v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -320 -120 0 0 {name=p1 lab=tie sim_pinnumber=1}
C {sg13g2_pr/ntap1.sym} 0 0 0 0 {name=R1
model=ntap1
spiceprefix=X
w=0.78e-6
l=0.78e-6}
N 0 -30 0 -60 {lab=tie}
C {lab_pin.sym} 0 -60 2 0 {name=l1 lab=tie}
N 0 30 0 60 {lab=nwell}
C {lab_pin.sym} 0 60 2 0 {name=l2 lab=nwell}
T {Guard ring of n+ NWell tie (tie Activ in the NWell, no pSD) around a pMOS.} -340 -230 0 0 0.3 0.3 {}
T {A closed ring of tie Activ with contacts all round lies under a closed Metal1 ring, and tie is its one terminal.} -340 -200 0 0 0.3 0.3 {}
T {The kit's ntap1 stands for the tie between tie and the NWell, net nwell, at the kit's default size and} -340 -170 0 0 0.3 0.3 {}
T {not the ring's. The cells do not instantiate this library view, and in LVS the ring is the body tie.} -340 -140 0 0 0.3 0.3 {}
