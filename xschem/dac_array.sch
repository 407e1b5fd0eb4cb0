v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -640 0 0 {name=p1 lab=dacp sim_pinnumber=1}
C {iopin.sym} -400 -600 0 0 {name=p2 lab=dacn sim_pinnumber=2}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=c1a_p sim_pinnumber=3}
C {iopin.sym} -400 -520 0 0 {name=p4 lab=c1b_p sim_pinnumber=4}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=c2a_p sim_pinnumber=5}
C {iopin.sym} -400 -440 0 0 {name=p6 lab=c2b_p sim_pinnumber=6}
C {iopin.sym} -400 -400 0 0 {name=p7 lab=c3a_p sim_pinnumber=7}
C {iopin.sym} -400 -360 0 0 {name=p8 lab=c3b_p sim_pinnumber=8}
C {iopin.sym} -400 -320 0 0 {name=p9 lab=c4a_p sim_pinnumber=9}
C {iopin.sym} -400 -280 0 0 {name=p10 lab=c4b_p sim_pinnumber=10}
C {iopin.sym} -400 -240 0 0 {name=p11 lab=c5a_p sim_pinnumber=11}
C {iopin.sym} -400 -200 0 0 {name=p12 lab=c5b_p sim_pinnumber=12}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=c6_p sim_pinnumber=13}
C {iopin.sym} -400 -120 0 0 {name=p14 lab=c7_p sim_pinnumber=14}
C {iopin.sym} -400 -80 0 0 {name=p15 lab=c8_p sim_pinnumber=15}
C {iopin.sym} -400 -40 0 0 {name=p16 lab=c9_p sim_pinnumber=16}
C {iopin.sym} -400 0 0 0 {name=p17 lab=cd_p sim_pinnumber=17}
C {iopin.sym} -400 40 0 0 {name=p18 lab=c1a_n sim_pinnumber=18}
C {iopin.sym} -400 80 0 0 {name=p19 lab=c1b_n sim_pinnumber=19}
C {iopin.sym} -400 120 0 0 {name=p20 lab=c2a_n sim_pinnumber=20}
C {iopin.sym} -400 160 0 0 {name=p21 lab=c2b_n sim_pinnumber=21}
C {iopin.sym} -400 200 0 0 {name=p22 lab=c3a_n sim_pinnumber=22}
C {iopin.sym} -400 240 0 0 {name=p23 lab=c3b_n sim_pinnumber=23}
C {iopin.sym} -400 280 0 0 {name=p24 lab=c4a_n sim_pinnumber=24}
C {iopin.sym} -400 320 0 0 {name=p25 lab=c4b_n sim_pinnumber=25}
C {iopin.sym} -400 360 0 0 {name=p26 lab=c5a_n sim_pinnumber=26}
C {iopin.sym} -400 400 0 0 {name=p27 lab=c5b_n sim_pinnumber=27}
C {iopin.sym} -400 440 0 0 {name=p28 lab=c6_n sim_pinnumber=28}
C {iopin.sym} -400 480 0 0 {name=p29 lab=c7_n sim_pinnumber=29}
C {iopin.sym} -400 520 0 0 {name=p30 lab=c8_n sim_pinnumber=30}
C {iopin.sym} -400 560 0 0 {name=p31 lab=c9_n sim_pinnumber=31}
C {iopin.sym} -400 600 0 0 {name=p32 lab=cd_n sim_pinnumber=32}
C {iopin.sym} -400 640 0 0 {name=p33 lab=vss sim_pinnumber=33}
C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=C1a_p
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=128
spiceprefix=X}
N 0 -430 0 -460 {lab=dacp}
C {lab_pin.sym} 0 -460 2 0 {name=l1 lab=dacp}
N 0 -370 0 -340 {lab=c1a_p}
C {lab_pin.sym} 0 -340 2 0 {name=l2 lab=c1a_p}
C {sg13g2_pr/cap_cmim.sym} 160 -400 0 0 {name=C1b_p
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=128
spiceprefix=X}
N 160 -430 160 -460 {lab=dacp}
C {lab_pin.sym} 160 -460 2 0 {name=l3 lab=dacp}
N 160 -370 160 -340 {lab=c1b_p}
C {lab_pin.sym} 160 -340 2 0 {name=l4 lab=c1b_p}
C {sg13g2_pr/cap_cmim.sym} 320 -400 0 0 {name=C2a_p
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=64
spiceprefix=X}
N 320 -430 320 -460 {lab=dacp}
C {lab_pin.sym} 320 -460 2 0 {name=l5 lab=dacp}
N 320 -370 320 -340 {lab=c2a_p}
C {lab_pin.sym} 320 -340 2 0 {name=l6 lab=c2a_p}
C {sg13g2_pr/cap_cmim.sym} 480 -400 0 0 {name=C2b_p
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=64
spiceprefix=X}
N 480 -430 480 -460 {lab=dacp}
C {lab_pin.sym} 480 -460 2 0 {name=l7 lab=dacp}
N 480 -370 480 -340 {lab=c2b_p}
C {lab_pin.sym} 480 -340 2 0 {name=l8 lab=c2b_p}
C {sg13g2_pr/cap_cmim.sym} 640 -400 0 0 {name=C3a_p
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=32
spiceprefix=X}
N 640 -430 640 -460 {lab=dacp}
C {lab_pin.sym} 640 -460 2 0 {name=l9 lab=dacp}
N 640 -370 640 -340 {lab=c3a_p}
C {lab_pin.sym} 640 -340 2 0 {name=l10 lab=c3a_p}
C {sg13g2_pr/cap_cmim.sym} 800 -400 0 0 {name=C3b_p
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=32
spiceprefix=X}
N 800 -430 800 -460 {lab=dacp}
C {lab_pin.sym} 800 -460 2 0 {name=l11 lab=dacp}
N 800 -370 800 -340 {lab=c3b_p}
C {lab_pin.sym} 800 -340 2 0 {name=l12 lab=c3b_p}
C {sg13g2_pr/cap_cmim.sym} 960 -400 0 0 {name=C4a_p
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=16
spiceprefix=X}
N 960 -430 960 -460 {lab=dacp}
C {lab_pin.sym} 960 -460 2 0 {name=l13 lab=dacp}
N 960 -370 960 -340 {lab=c4a_p}
C {lab_pin.sym} 960 -340 2 0 {name=l14 lab=c4a_p}
C {sg13g2_pr/cap_cmim.sym} 1120 -400 0 0 {name=C4b_p
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=16
spiceprefix=X}
N 1120 -430 1120 -460 {lab=dacp}
C {lab_pin.sym} 1120 -460 2 0 {name=l15 lab=dacp}
N 1120 -370 1120 -340 {lab=c4b_p}
C {lab_pin.sym} 1120 -340 2 0 {name=l16 lab=c4b_p}
C {sg13g2_pr/cap_cmim.sym} 1280 -400 0 0 {name=C5a_p
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=8
spiceprefix=X}
N 1280 -430 1280 -460 {lab=dacp}
C {lab_pin.sym} 1280 -460 2 0 {name=l17 lab=dacp}
N 1280 -370 1280 -340 {lab=c5a_p}
C {lab_pin.sym} 1280 -340 2 0 {name=l18 lab=c5a_p}
C {sg13g2_pr/cap_cmim.sym} 1440 -400 0 0 {name=C5b_p
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=8
spiceprefix=X}
N 1440 -430 1440 -460 {lab=dacp}
C {lab_pin.sym} 1440 -460 2 0 {name=l19 lab=dacp}
N 1440 -370 1440 -340 {lab=c5b_p}
C {lab_pin.sym} 1440 -340 2 0 {name=l20 lab=c5b_p}
C {sg13g2_pr/cap_cmim.sym} 1600 -400 0 0 {name=C6_p
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=8
spiceprefix=X}
N 1600 -430 1600 -460 {lab=dacp}
C {lab_pin.sym} 1600 -460 2 0 {name=l21 lab=dacp}
N 1600 -370 1600 -340 {lab=c6_p}
C {lab_pin.sym} 1600 -340 2 0 {name=l22 lab=c6_p}
C {sg13g2_pr/cap_cmim.sym} 1760 -400 0 0 {name=C7_p
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=4
spiceprefix=X}
N 1760 -430 1760 -460 {lab=dacp}
C {lab_pin.sym} 1760 -460 2 0 {name=l23 lab=dacp}
N 1760 -370 1760 -340 {lab=c7_p}
C {lab_pin.sym} 1760 -340 2 0 {name=l24 lab=c7_p}
C {sg13g2_pr/cap_cmim.sym} 1920 -400 0 0 {name=C8_p
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=2
spiceprefix=X}
N 1920 -430 1920 -460 {lab=dacp}
C {lab_pin.sym} 1920 -460 2 0 {name=l25 lab=dacp}
N 1920 -370 1920 -340 {lab=c8_p}
C {lab_pin.sym} 1920 -340 2 0 {name=l26 lab=c8_p}
C {sg13g2_pr/cap_cmim.sym} 2080 -400 0 0 {name=C9_p
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X}
N 2080 -430 2080 -460 {lab=dacp}
C {lab_pin.sym} 2080 -460 2 0 {name=l27 lab=dacp}
N 2080 -370 2080 -340 {lab=c9_p}
C {lab_pin.sym} 2080 -340 2 0 {name=l28 lab=c9_p}
C {sg13g2_pr/cap_cmim.sym} 2240 -400 0 0 {name=Cd_p
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X}
N 2240 -430 2240 -460 {lab=dacp}
C {lab_pin.sym} 2240 -460 2 0 {name=l29 lab=dacp}
N 2240 -370 2240 -340 {lab=cd_p}
C {lab_pin.sym} 2240 -340 2 0 {name=l30 lab=cd_p}
C {sg13g2_pr/cap_cmim.sym} 0 -140 0 0 {name=C1a_n
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=128
spiceprefix=X}
N 0 -170 0 -200 {lab=dacn}
C {lab_pin.sym} 0 -200 2 0 {name=l31 lab=dacn}
N 0 -110 0 -80 {lab=c1a_n}
C {lab_pin.sym} 0 -80 2 0 {name=l32 lab=c1a_n}
C {sg13g2_pr/cap_cmim.sym} 160 -140 0 0 {name=C1b_n
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=128
spiceprefix=X}
N 160 -170 160 -200 {lab=dacn}
C {lab_pin.sym} 160 -200 2 0 {name=l33 lab=dacn}
N 160 -110 160 -80 {lab=c1b_n}
C {lab_pin.sym} 160 -80 2 0 {name=l34 lab=c1b_n}
C {sg13g2_pr/cap_cmim.sym} 320 -140 0 0 {name=C2a_n
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=64
spiceprefix=X}
N 320 -170 320 -200 {lab=dacn}
C {lab_pin.sym} 320 -200 2 0 {name=l35 lab=dacn}
N 320 -110 320 -80 {lab=c2a_n}
C {lab_pin.sym} 320 -80 2 0 {name=l36 lab=c2a_n}
C {sg13g2_pr/cap_cmim.sym} 480 -140 0 0 {name=C2b_n
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=64
spiceprefix=X}
N 480 -170 480 -200 {lab=dacn}
C {lab_pin.sym} 480 -200 2 0 {name=l37 lab=dacn}
N 480 -110 480 -80 {lab=c2b_n}
C {lab_pin.sym} 480 -80 2 0 {name=l38 lab=c2b_n}
C {sg13g2_pr/cap_cmim.sym} 640 -140 0 0 {name=C3a_n
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=32
spiceprefix=X}
N 640 -170 640 -200 {lab=dacn}
C {lab_pin.sym} 640 -200 2 0 {name=l39 lab=dacn}
N 640 -110 640 -80 {lab=c3a_n}
C {lab_pin.sym} 640 -80 2 0 {name=l40 lab=c3a_n}
C {sg13g2_pr/cap_cmim.sym} 800 -140 0 0 {name=C3b_n
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=32
spiceprefix=X}
N 800 -170 800 -200 {lab=dacn}
C {lab_pin.sym} 800 -200 2 0 {name=l41 lab=dacn}
N 800 -110 800 -80 {lab=c3b_n}
C {lab_pin.sym} 800 -80 2 0 {name=l42 lab=c3b_n}
C {sg13g2_pr/cap_cmim.sym} 960 -140 0 0 {name=C4a_n
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=16
spiceprefix=X}
N 960 -170 960 -200 {lab=dacn}
C {lab_pin.sym} 960 -200 2 0 {name=l43 lab=dacn}
N 960 -110 960 -80 {lab=c4a_n}
C {lab_pin.sym} 960 -80 2 0 {name=l44 lab=c4a_n}
C {sg13g2_pr/cap_cmim.sym} 1120 -140 0 0 {name=C4b_n
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=16
spiceprefix=X}
N 1120 -170 1120 -200 {lab=dacn}
C {lab_pin.sym} 1120 -200 2 0 {name=l45 lab=dacn}
N 1120 -110 1120 -80 {lab=c4b_n}
C {lab_pin.sym} 1120 -80 2 0 {name=l46 lab=c4b_n}
C {sg13g2_pr/cap_cmim.sym} 1280 -140 0 0 {name=C5a_n
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=8
spiceprefix=X}
N 1280 -170 1280 -200 {lab=dacn}
C {lab_pin.sym} 1280 -200 2 0 {name=l47 lab=dacn}
N 1280 -110 1280 -80 {lab=c5a_n}
C {lab_pin.sym} 1280 -80 2 0 {name=l48 lab=c5a_n}
C {sg13g2_pr/cap_cmim.sym} 1440 -140 0 0 {name=C5b_n
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=8
spiceprefix=X}
N 1440 -170 1440 -200 {lab=dacn}
C {lab_pin.sym} 1440 -200 2 0 {name=l49 lab=dacn}
N 1440 -110 1440 -80 {lab=c5b_n}
C {lab_pin.sym} 1440 -80 2 0 {name=l50 lab=c5b_n}
C {sg13g2_pr/cap_cmim.sym} 1600 -140 0 0 {name=C6_n
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=8
spiceprefix=X}
N 1600 -170 1600 -200 {lab=dacn}
C {lab_pin.sym} 1600 -200 2 0 {name=l51 lab=dacn}
N 1600 -110 1600 -80 {lab=c6_n}
C {lab_pin.sym} 1600 -80 2 0 {name=l52 lab=c6_n}
C {sg13g2_pr/cap_cmim.sym} 1760 -140 0 0 {name=C7_n
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=4
spiceprefix=X}
N 1760 -170 1760 -200 {lab=dacn}
C {lab_pin.sym} 1760 -200 2 0 {name=l53 lab=dacn}
N 1760 -110 1760 -80 {lab=c7_n}
C {lab_pin.sym} 1760 -80 2 0 {name=l54 lab=c7_n}
C {sg13g2_pr/cap_cmim.sym} 1920 -140 0 0 {name=C8_n
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=2
spiceprefix=X}
N 1920 -170 1920 -200 {lab=dacn}
C {lab_pin.sym} 1920 -200 2 0 {name=l55 lab=dacn}
N 1920 -110 1920 -80 {lab=c8_n}
C {lab_pin.sym} 1920 -80 2 0 {name=l56 lab=c8_n}
C {sg13g2_pr/cap_cmim.sym} 2080 -140 0 0 {name=C9_n
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X}
N 2080 -170 2080 -200 {lab=dacn}
C {lab_pin.sym} 2080 -200 2 0 {name=l57 lab=dacn}
N 2080 -110 2080 -80 {lab=c9_n}
C {lab_pin.sym} 2080 -80 2 0 {name=l58 lab=c9_n}
C {sg13g2_pr/cap_cmim.sym} 2240 -140 0 0 {name=Cd_n
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=1
spiceprefix=X}
N 2240 -170 2240 -200 {lab=dacn}
C {lab_pin.sym} 2240 -200 2 0 {name=l59 lab=dacn}
N 2240 -110 2240 -80 {lab=cd_n}
C {lab_pin.sym} 2240 -80 2 0 {name=l60 lab=cd_n}
C {sg13g2_pr/cap_cmim.sym} 0 220 0 0 {name=Cdummy
model=cap_cmim
w=2.5e-6
l=2.5e-6
m=132
spiceprefix=X}
N 0 190 0 160 {lab=vss}
C {lab_pin.sym} 0 160 2 0 {name=l61 lab=vss}
N 0 250 0 280 {lab=vss}
C {lab_pin.sym} 0 280 2 0 {name=l62 lab=vss}
T {Split main DAC array of both sides, the cell that LVS compares with the layout dac_array.} -420 -900 0 0 0.3 0.3 {}
T {Each group is one cap_cmim of the kit drawn in place, 2.5 um x 2.5 um units with m the group's units, in numbers since LVS reads w, l and m from each device line.} -420 -870 0 0 0.3 0.3 {}
T {The top plate (PLUS, the first pin of cap_cmim) is on dacp for the p groups and on dacn for the n groups, the bottom plate (MINUS) on the group's pin.} -420 -840 0 0 0.3 0.3 {}
T {Cdummy stands for the ring of units round the 32 x 32 grid, both plates on vss.} -420 -810 0 0 0.3 0.3 {}
T {The layout comes from walledcap.primitives.caparray.draw with the group table of walledcap.sar.schedule (cells/dac_array.py).} -420 -780 0 0 0.3 0.3 {}
