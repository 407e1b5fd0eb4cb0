v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=top_p sim_pinnumber=1}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=top_n sim_pinnumber=2}
C {iopin.sym} -400 -80 0 0 {name=p3 lab=a_p sim_pinnumber=3}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=b_p sim_pinnumber=4}
C {iopin.sym} -400 0 0 0 {name=p5 lab=a_n sim_pinnumber=5}
C {iopin.sym} -400 40 0 0 {name=p6 lab=b_n sim_pinnumber=6}
C {iopin.sym} -400 80 0 0 {name=p7 lab=dummy sim_pinnumber=7}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=Ca_p
model=cap_cmim
w=\{w\}
l=\{l\}
m=\{ma\}
spiceprefix=X}
N 0 -130 0 -160 {lab=top_p}
C {lab_pin.sym} 0 -160 2 0 {name=l1 lab=top_p}
N 0 -70 0 -40 {lab=a_p}
C {lab_pin.sym} 0 -40 2 0 {name=l2 lab=a_p}
C {sg13g2_pr/cap_cmim.sym} 160 -100 0 0 {name=Cb_p
model=cap_cmim
w=\{w\}
l=\{l\}
m=\{mb\}
spiceprefix=X}
N 160 -130 160 -160 {lab=top_p}
C {lab_pin.sym} 160 -160 2 0 {name=l3 lab=top_p}
N 160 -70 160 -40 {lab=b_p}
C {lab_pin.sym} 160 -40 2 0 {name=l4 lab=b_p}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=Ca_n
model=cap_cmim
w=\{w\}
l=\{l\}
m=\{ma\}
spiceprefix=X}
N 0 70 0 40 {lab=top_n}
C {lab_pin.sym} 0 40 2 0 {name=l5 lab=top_n}
N 0 130 0 160 {lab=a_n}
C {lab_pin.sym} 0 160 2 0 {name=l6 lab=a_n}
C {sg13g2_pr/cap_cmim.sym} 160 100 0 0 {name=Cb_n
model=cap_cmim
w=\{w\}
l=\{l\}
m=\{mb\}
spiceprefix=X}
N 160 70 160 40 {lab=top_n}
C {lab_pin.sym} 160 40 2 0 {name=l7 lab=top_n}
N 160 130 160 160 {lab=b_n}
C {lab_pin.sym} 160 160 2 0 {name=l8 lab=b_n}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=Cdummy
model=cap_cmim
w=\{w\}
l=\{l\}
m=\{md\}
spiceprefix=X}
N 320 -30 320 -60 {lab=dummy}
C {lab_pin.sym} 320 -60 2 0 {name=l9 lab=dummy}
N 320 30 320 60 {lab=dummy}
C {lab_pin.sym} 320 60 2 0 {name=l10 lab=dummy}
T {Common-centroid array of unit cap_cmim with a ring of dummy units, the library view for simulation.} -420 -460 0 0 0.3 0.3 {}
T {A two-group differential example with units of w x l, groups a (ma units) and b (mb units) on each side and md dummy units with both plates on dummy.} -420 -430 0 0 0.3 0.3 {}
T {The top plate (PLUS, the first pin of cap_cmim) is on top_p or top_n and the bottom plate (MINUS) on the group's pin.} -420 -400 0 0 0.3 0.3 {}
T {The sizes are the symbol's parameters w, l, ma, mb and md, passed as SPICE parameters. This view is not for LVS.} -420 -370 0 0 0.3 0.3 {}
T {md = (rows + 2) x (cols + 2) - rows x cols for a grid of 2 (ma + mb) units, so ma = mb = 4 makes a 4 x 4 grid with md = 20.} -420 -340 0 0 0.3 0.3 {}
T {The layout comes from walledcap.primitives.caparray.draw, which takes a unit size and a group table of any length.} -420 -310 0 0 0.3 0.3 {}
T {Cells netlisted for LVS (dac_array) draw their groups in place, one cap_cmim a group with numeric w, l and m.} -420 -280 0 0 0.3 0.3 {}
