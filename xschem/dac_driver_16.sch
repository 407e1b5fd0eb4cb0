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
l=0.40u
w=0.75u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
N -60 -80 -20 -80 {lab=ctl}
C {lab_pin.sym} -60 -80 0 0 {name=l1 lab=ctl}
N 20 -80 60 -80 {lab=vref}
C {lab_pin.sym} 60 -80 2 0 {name=l2 lab=vref}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 80 0 0 {name=M1
l=0.45u
w=0.3u
ng=1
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
T {DAC bottom-plate driver for a group of 16 unit capacitors (C4a, C4b): out to vref when ctl is low, to vss when ctl is high.} -340 -290 0 0 0.3 0.3 {}
T {pMOS M2: source and bulk vref, drain out. nMOS M1: source and bulk vss, drain out. Gates at ctl.} -340 -260 0 0 0.3 0.3 {}
T {Sizes are set on the device instances (numbers: LVS reads w, l, ng from each device line). The 128-unit size is dac_driver.} -340 -230 0 0 0.3 0.3 {}
