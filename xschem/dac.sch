v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}

C {iopin.sym} -1200 -700 0 0 {name=p1 lab=dacp sim_pinnumber=1}
C {iopin.sym} -1200 -660 0 0 {name=p2 lab=dacn sim_pinnumber=2}
C {iopin.sym} -1200 -620 0 0 {name=p3 lab=vref sim_pinnumber=3}
C {iopin.sym} -1200 -580 0 0 {name=p4 lab=vss sim_pinnumber=4}
C {ipin.sym} -1200 -540 0 0 {name=p5 lab=ctl_c1a_p sim_pinnumber=5}
C {ipin.sym} -1200 -500 0 0 {name=p6 lab=ctl_c1b_p sim_pinnumber=6}
C {ipin.sym} -1200 -460 0 0 {name=p7 lab=ctl_c2a_p sim_pinnumber=7}
C {ipin.sym} -1200 -420 0 0 {name=p8 lab=ctl_c2b_p sim_pinnumber=8}
C {ipin.sym} -1200 -380 0 0 {name=p9 lab=ctl_c3a_p sim_pinnumber=9}
C {ipin.sym} -1200 -340 0 0 {name=p10 lab=ctl_c3b_p sim_pinnumber=10}
C {ipin.sym} -1200 -300 0 0 {name=p11 lab=ctl_c4a_p sim_pinnumber=11}
C {ipin.sym} -1200 -260 0 0 {name=p12 lab=ctl_c4b_p sim_pinnumber=12}
C {ipin.sym} -1200 -220 0 0 {name=p13 lab=ctl_c5a_p sim_pinnumber=13}
C {ipin.sym} -1200 -180 0 0 {name=p14 lab=ctl_c5b_p sim_pinnumber=14}
C {ipin.sym} -1200 -140 0 0 {name=p15 lab=ctl_c6_p sim_pinnumber=15}
C {ipin.sym} -1200 -100 0 0 {name=p16 lab=ctl_c7_p sim_pinnumber=16}
C {ipin.sym} -1200 -60 0 0 {name=p17 lab=ctl_c8_p sim_pinnumber=17}
C {ipin.sym} -1200 -20 0 0 {name=p18 lab=ctl_c9_p sim_pinnumber=18}
C {ipin.sym} -1200 20 0 0 {name=p19 lab=ctl_c1a_n sim_pinnumber=19}
C {ipin.sym} -1200 60 0 0 {name=p20 lab=ctl_c1b_n sim_pinnumber=20}
C {ipin.sym} -1200 100 0 0 {name=p21 lab=ctl_c2a_n sim_pinnumber=21}
C {ipin.sym} -1200 140 0 0 {name=p22 lab=ctl_c2b_n sim_pinnumber=22}
C {ipin.sym} -1200 180 0 0 {name=p23 lab=ctl_c3a_n sim_pinnumber=23}
C {ipin.sym} -1200 220 0 0 {name=p24 lab=ctl_c3b_n sim_pinnumber=24}
C {ipin.sym} -1200 260 0 0 {name=p25 lab=ctl_c4a_n sim_pinnumber=25}
C {ipin.sym} -1200 300 0 0 {name=p26 lab=ctl_c4b_n sim_pinnumber=26}
C {ipin.sym} -1200 340 0 0 {name=p27 lab=ctl_c5a_n sim_pinnumber=27}
C {ipin.sym} -1200 380 0 0 {name=p28 lab=ctl_c5b_n sim_pinnumber=28}
C {ipin.sym} -1200 420 0 0 {name=p29 lab=ctl_c6_n sim_pinnumber=29}
C {ipin.sym} -1200 460 0 0 {name=p30 lab=ctl_c7_n sim_pinnumber=30}
C {ipin.sym} -1200 500 0 0 {name=p31 lab=ctl_c8_n sim_pinnumber=31}
C {ipin.sym} -1200 540 0 0 {name=p32 lab=ctl_c9_n sim_pinnumber=32}
C {dac_array.sym} 0 0 0 0 {name=Xarray}
N -40 -220 -40 -260 {lab=dacp}
C {lab_pin.sym} -40 -260 0 0 {name=l1 lab=dacp}
N 40 -220 40 -260 {lab=dacn}
C {lab_pin.sym} 40 -260 2 0 {name=l2 lab=dacn}
N -100 -160 -140 -160 {lab=c1a_p}
C {lab_pin.sym} -140 -160 0 0 {name=l3 lab=c1a_p}
N 100 -160 140 -160 {lab=c1a_n}
C {lab_pin.sym} 140 -160 2 0 {name=l4 lab=c1a_n}
N -100 -140 -140 -140 {lab=c1b_p}
C {lab_pin.sym} -140 -140 0 0 {name=l5 lab=c1b_p}
N 100 -140 140 -140 {lab=c1b_n}
C {lab_pin.sym} 140 -140 2 0 {name=l6 lab=c1b_n}
N -100 -120 -140 -120 {lab=c2a_p}
C {lab_pin.sym} -140 -120 0 0 {name=l7 lab=c2a_p}
N 100 -120 140 -120 {lab=c2a_n}
C {lab_pin.sym} 140 -120 2 0 {name=l8 lab=c2a_n}
N -100 -100 -140 -100 {lab=c2b_p}
C {lab_pin.sym} -140 -100 0 0 {name=l9 lab=c2b_p}
N 100 -100 140 -100 {lab=c2b_n}
C {lab_pin.sym} 140 -100 2 0 {name=l10 lab=c2b_n}
N -100 -80 -140 -80 {lab=c3a_p}
C {lab_pin.sym} -140 -80 0 0 {name=l11 lab=c3a_p}
N 100 -80 140 -80 {lab=c3a_n}
C {lab_pin.sym} 140 -80 2 0 {name=l12 lab=c3a_n}
N -100 -60 -140 -60 {lab=c3b_p}
C {lab_pin.sym} -140 -60 0 0 {name=l13 lab=c3b_p}
N 100 -60 140 -60 {lab=c3b_n}
C {lab_pin.sym} 140 -60 2 0 {name=l14 lab=c3b_n}
N -100 -40 -140 -40 {lab=c4a_p}
C {lab_pin.sym} -140 -40 0 0 {name=l15 lab=c4a_p}
N 100 -40 140 -40 {lab=c4a_n}
C {lab_pin.sym} 140 -40 2 0 {name=l16 lab=c4a_n}
N -100 -20 -140 -20 {lab=c4b_p}
C {lab_pin.sym} -140 -20 0 0 {name=l17 lab=c4b_p}
N 100 -20 140 -20 {lab=c4b_n}
C {lab_pin.sym} 140 -20 2 0 {name=l18 lab=c4b_n}
N -100 0 -140 0 {lab=c5a_p}
C {lab_pin.sym} -140 0 0 0 {name=l19 lab=c5a_p}
N 100 0 140 0 {lab=c5a_n}
C {lab_pin.sym} 140 0 2 0 {name=l20 lab=c5a_n}
N -100 20 -140 20 {lab=c5b_p}
C {lab_pin.sym} -140 20 0 0 {name=l21 lab=c5b_p}
N 100 20 140 20 {lab=c5b_n}
C {lab_pin.sym} 140 20 2 0 {name=l22 lab=c5b_n}
N -100 40 -140 40 {lab=c6_p}
C {lab_pin.sym} -140 40 0 0 {name=l23 lab=c6_p}
N 100 40 140 40 {lab=c6_n}
C {lab_pin.sym} 140 40 2 0 {name=l24 lab=c6_n}
N -100 60 -140 60 {lab=c7_p}
C {lab_pin.sym} -140 60 0 0 {name=l25 lab=c7_p}
N 100 60 140 60 {lab=c7_n}
C {lab_pin.sym} 140 60 2 0 {name=l26 lab=c7_n}
N -100 80 -140 80 {lab=c8_p}
C {lab_pin.sym} -140 80 0 0 {name=l27 lab=c8_p}
N 100 80 140 80 {lab=c8_n}
C {lab_pin.sym} 140 80 2 0 {name=l28 lab=c8_n}
N -100 100 -140 100 {lab=c9_p}
C {lab_pin.sym} -140 100 0 0 {name=l29 lab=c9_p}
N 100 100 140 100 {lab=c9_n}
C {lab_pin.sym} 140 100 2 0 {name=l30 lab=c9_n}
N -100 120 -140 120 {lab=vss}
C {lab_pin.sym} -140 120 0 0 {name=l31 lab=vss}
N 100 120 140 120 {lab=vss}
C {lab_pin.sym} 140 120 2 0 {name=l32 lab=vss}
N 0 220 0 260 {lab=vss}
C {lab_pin.sym} 0 260 2 0 {name=l33 lab=vss}
C {dac_driver.sym} -500 -1040 0 0 {name=Xdrv_c1a_p}
N -560 -1040 -600 -1040 {lab=ctl_c1a_p}
C {lab_pin.sym} -600 -1040 0 0 {name=l34 lab=ctl_c1a_p}
N -440 -1040 -400 -1040 {lab=c1a_p}
C {lab_pin.sym} -400 -1040 2 0 {name=l35 lab=c1a_p}
N -500 -1090 -500 -1110 {lab=vref}
C {lab_pin.sym} -500 -1110 2 0 {name=l36 lab=vref}
N -500 -990 -500 -970 {lab=vss}
C {lab_pin.sym} -500 -970 2 0 {name=l37 lab=vss}
C {dac_driver.sym} -500 -880 0 0 {name=Xdrv_c1b_p}
N -560 -880 -600 -880 {lab=ctl_c1b_p}
C {lab_pin.sym} -600 -880 0 0 {name=l38 lab=ctl_c1b_p}
N -440 -880 -400 -880 {lab=c1b_p}
C {lab_pin.sym} -400 -880 2 0 {name=l39 lab=c1b_p}
N -500 -930 -500 -950 {lab=vref}
C {lab_pin.sym} -500 -950 2 0 {name=l40 lab=vref}
N -500 -830 -500 -810 {lab=vss}
C {lab_pin.sym} -500 -810 2 0 {name=l41 lab=vss}
C {dac_driver_64.sym} -500 -720 0 0 {name=Xdrv_c2a_p}
N -560 -720 -600 -720 {lab=ctl_c2a_p}
C {lab_pin.sym} -600 -720 0 0 {name=l42 lab=ctl_c2a_p}
N -440 -720 -400 -720 {lab=c2a_p}
C {lab_pin.sym} -400 -720 2 0 {name=l43 lab=c2a_p}
N -500 -770 -500 -790 {lab=vref}
C {lab_pin.sym} -500 -790 2 0 {name=l44 lab=vref}
N -500 -670 -500 -650 {lab=vss}
C {lab_pin.sym} -500 -650 2 0 {name=l45 lab=vss}
C {dac_driver_64.sym} -500 -560 0 0 {name=Xdrv_c2b_p}
N -560 -560 -600 -560 {lab=ctl_c2b_p}
C {lab_pin.sym} -600 -560 0 0 {name=l46 lab=ctl_c2b_p}
N -440 -560 -400 -560 {lab=c2b_p}
C {lab_pin.sym} -400 -560 2 0 {name=l47 lab=c2b_p}
N -500 -610 -500 -630 {lab=vref}
C {lab_pin.sym} -500 -630 2 0 {name=l48 lab=vref}
N -500 -510 -500 -490 {lab=vss}
C {lab_pin.sym} -500 -490 2 0 {name=l49 lab=vss}
C {dac_driver_32.sym} -500 -400 0 0 {name=Xdrv_c3a_p}
N -560 -400 -600 -400 {lab=ctl_c3a_p}
C {lab_pin.sym} -600 -400 0 0 {name=l50 lab=ctl_c3a_p}
N -440 -400 -400 -400 {lab=c3a_p}
C {lab_pin.sym} -400 -400 2 0 {name=l51 lab=c3a_p}
N -500 -450 -500 -470 {lab=vref}
C {lab_pin.sym} -500 -470 2 0 {name=l52 lab=vref}
N -500 -350 -500 -330 {lab=vss}
C {lab_pin.sym} -500 -330 2 0 {name=l53 lab=vss}
C {dac_driver_32.sym} -500 -240 0 0 {name=Xdrv_c3b_p}
N -560 -240 -600 -240 {lab=ctl_c3b_p}
C {lab_pin.sym} -600 -240 0 0 {name=l54 lab=ctl_c3b_p}
N -440 -240 -400 -240 {lab=c3b_p}
C {lab_pin.sym} -400 -240 2 0 {name=l55 lab=c3b_p}
N -500 -290 -500 -310 {lab=vref}
C {lab_pin.sym} -500 -310 2 0 {name=l56 lab=vref}
N -500 -190 -500 -170 {lab=vss}
C {lab_pin.sym} -500 -170 2 0 {name=l57 lab=vss}
C {dac_driver_16.sym} -500 -80 0 0 {name=Xdrv_c4a_p}
N -560 -80 -600 -80 {lab=ctl_c4a_p}
C {lab_pin.sym} -600 -80 0 0 {name=l58 lab=ctl_c4a_p}
N -440 -80 -400 -80 {lab=c4a_p}
C {lab_pin.sym} -400 -80 2 0 {name=l59 lab=c4a_p}
N -500 -130 -500 -150 {lab=vref}
C {lab_pin.sym} -500 -150 2 0 {name=l60 lab=vref}
N -500 -30 -500 -10 {lab=vss}
C {lab_pin.sym} -500 -10 2 0 {name=l61 lab=vss}
C {dac_driver_16.sym} -500 80 0 0 {name=Xdrv_c4b_p}
N -560 80 -600 80 {lab=ctl_c4b_p}
C {lab_pin.sym} -600 80 0 0 {name=l62 lab=ctl_c4b_p}
N -440 80 -400 80 {lab=c4b_p}
C {lab_pin.sym} -400 80 2 0 {name=l63 lab=c4b_p}
N -500 30 -500 10 {lab=vref}
C {lab_pin.sym} -500 10 2 0 {name=l64 lab=vref}
N -500 130 -500 150 {lab=vss}
C {lab_pin.sym} -500 150 2 0 {name=l65 lab=vss}
C {dac_driver_8.sym} -500 240 0 0 {name=Xdrv_c5a_p}
N -560 240 -600 240 {lab=ctl_c5a_p}
C {lab_pin.sym} -600 240 0 0 {name=l66 lab=ctl_c5a_p}
N -440 240 -400 240 {lab=c5a_p}
C {lab_pin.sym} -400 240 2 0 {name=l67 lab=c5a_p}
N -500 190 -500 170 {lab=vref}
C {lab_pin.sym} -500 170 2 0 {name=l68 lab=vref}
N -500 290 -500 310 {lab=vss}
C {lab_pin.sym} -500 310 2 0 {name=l69 lab=vss}
C {dac_driver_8.sym} -500 400 0 0 {name=Xdrv_c5b_p}
N -560 400 -600 400 {lab=ctl_c5b_p}
C {lab_pin.sym} -600 400 0 0 {name=l70 lab=ctl_c5b_p}
N -440 400 -400 400 {lab=c5b_p}
C {lab_pin.sym} -400 400 2 0 {name=l71 lab=c5b_p}
N -500 350 -500 330 {lab=vref}
C {lab_pin.sym} -500 330 2 0 {name=l72 lab=vref}
N -500 450 -500 470 {lab=vss}
C {lab_pin.sym} -500 470 2 0 {name=l73 lab=vss}
C {dac_driver_8.sym} -500 560 0 0 {name=Xdrv_c6_p}
N -560 560 -600 560 {lab=ctl_c6_p}
C {lab_pin.sym} -600 560 0 0 {name=l74 lab=ctl_c6_p}
N -440 560 -400 560 {lab=c6_p}
C {lab_pin.sym} -400 560 2 0 {name=l75 lab=c6_p}
N -500 510 -500 490 {lab=vref}
C {lab_pin.sym} -500 490 2 0 {name=l76 lab=vref}
N -500 610 -500 630 {lab=vss}
C {lab_pin.sym} -500 630 2 0 {name=l77 lab=vss}
C {dac_driver_4.sym} -500 720 0 0 {name=Xdrv_c7_p}
N -560 720 -600 720 {lab=ctl_c7_p}
C {lab_pin.sym} -600 720 0 0 {name=l78 lab=ctl_c7_p}
N -440 720 -400 720 {lab=c7_p}
C {lab_pin.sym} -400 720 2 0 {name=l79 lab=c7_p}
N -500 670 -500 650 {lab=vref}
C {lab_pin.sym} -500 650 2 0 {name=l80 lab=vref}
N -500 770 -500 790 {lab=vss}
C {lab_pin.sym} -500 790 2 0 {name=l81 lab=vss}
C {dac_driver_4.sym} -500 880 0 0 {name=Xdrv_c8_p}
N -560 880 -600 880 {lab=ctl_c8_p}
C {lab_pin.sym} -600 880 0 0 {name=l82 lab=ctl_c8_p}
N -440 880 -400 880 {lab=c8_p}
C {lab_pin.sym} -400 880 2 0 {name=l83 lab=c8_p}
N -500 830 -500 810 {lab=vref}
C {lab_pin.sym} -500 810 2 0 {name=l84 lab=vref}
N -500 930 -500 950 {lab=vss}
C {lab_pin.sym} -500 950 2 0 {name=l85 lab=vss}
C {dac_driver_4.sym} -500 1040 0 0 {name=Xdrv_c9_p}
N -560 1040 -600 1040 {lab=ctl_c9_p}
C {lab_pin.sym} -600 1040 0 0 {name=l86 lab=ctl_c9_p}
N -440 1040 -400 1040 {lab=c9_p}
C {lab_pin.sym} -400 1040 2 0 {name=l87 lab=c9_p}
N -500 990 -500 970 {lab=vref}
C {lab_pin.sym} -500 970 2 0 {name=l88 lab=vref}
N -500 1090 -500 1110 {lab=vss}
C {lab_pin.sym} -500 1110 2 0 {name=l89 lab=vss}
C {dac_driver.sym} 500 -1040 0 0 {name=Xdrv_c1a_n}
N 440 -1040 400 -1040 {lab=ctl_c1a_n}
C {lab_pin.sym} 400 -1040 0 0 {name=l90 lab=ctl_c1a_n}
N 560 -1040 600 -1040 {lab=c1a_n}
C {lab_pin.sym} 600 -1040 2 0 {name=l91 lab=c1a_n}
N 500 -1090 500 -1110 {lab=vref}
C {lab_pin.sym} 500 -1110 2 0 {name=l92 lab=vref}
N 500 -990 500 -970 {lab=vss}
C {lab_pin.sym} 500 -970 2 0 {name=l93 lab=vss}
C {dac_driver.sym} 500 -880 0 0 {name=Xdrv_c1b_n}
N 440 -880 400 -880 {lab=ctl_c1b_n}
C {lab_pin.sym} 400 -880 0 0 {name=l94 lab=ctl_c1b_n}
N 560 -880 600 -880 {lab=c1b_n}
C {lab_pin.sym} 600 -880 2 0 {name=l95 lab=c1b_n}
N 500 -930 500 -950 {lab=vref}
C {lab_pin.sym} 500 -950 2 0 {name=l96 lab=vref}
N 500 -830 500 -810 {lab=vss}
C {lab_pin.sym} 500 -810 2 0 {name=l97 lab=vss}
C {dac_driver_64.sym} 500 -720 0 0 {name=Xdrv_c2a_n}
N 440 -720 400 -720 {lab=ctl_c2a_n}
C {lab_pin.sym} 400 -720 0 0 {name=l98 lab=ctl_c2a_n}
N 560 -720 600 -720 {lab=c2a_n}
C {lab_pin.sym} 600 -720 2 0 {name=l99 lab=c2a_n}
N 500 -770 500 -790 {lab=vref}
C {lab_pin.sym} 500 -790 2 0 {name=l100 lab=vref}
N 500 -670 500 -650 {lab=vss}
C {lab_pin.sym} 500 -650 2 0 {name=l101 lab=vss}
C {dac_driver_64.sym} 500 -560 0 0 {name=Xdrv_c2b_n}
N 440 -560 400 -560 {lab=ctl_c2b_n}
C {lab_pin.sym} 400 -560 0 0 {name=l102 lab=ctl_c2b_n}
N 560 -560 600 -560 {lab=c2b_n}
C {lab_pin.sym} 600 -560 2 0 {name=l103 lab=c2b_n}
N 500 -610 500 -630 {lab=vref}
C {lab_pin.sym} 500 -630 2 0 {name=l104 lab=vref}
N 500 -510 500 -490 {lab=vss}
C {lab_pin.sym} 500 -490 2 0 {name=l105 lab=vss}
C {dac_driver_32.sym} 500 -400 0 0 {name=Xdrv_c3a_n}
N 440 -400 400 -400 {lab=ctl_c3a_n}
C {lab_pin.sym} 400 -400 0 0 {name=l106 lab=ctl_c3a_n}
N 560 -400 600 -400 {lab=c3a_n}
C {lab_pin.sym} 600 -400 2 0 {name=l107 lab=c3a_n}
N 500 -450 500 -470 {lab=vref}
C {lab_pin.sym} 500 -470 2 0 {name=l108 lab=vref}
N 500 -350 500 -330 {lab=vss}
C {lab_pin.sym} 500 -330 2 0 {name=l109 lab=vss}
C {dac_driver_32.sym} 500 -240 0 0 {name=Xdrv_c3b_n}
N 440 -240 400 -240 {lab=ctl_c3b_n}
C {lab_pin.sym} 400 -240 0 0 {name=l110 lab=ctl_c3b_n}
N 560 -240 600 -240 {lab=c3b_n}
C {lab_pin.sym} 600 -240 2 0 {name=l111 lab=c3b_n}
N 500 -290 500 -310 {lab=vref}
C {lab_pin.sym} 500 -310 2 0 {name=l112 lab=vref}
N 500 -190 500 -170 {lab=vss}
C {lab_pin.sym} 500 -170 2 0 {name=l113 lab=vss}
C {dac_driver_16.sym} 500 -80 0 0 {name=Xdrv_c4a_n}
N 440 -80 400 -80 {lab=ctl_c4a_n}
C {lab_pin.sym} 400 -80 0 0 {name=l114 lab=ctl_c4a_n}
N 560 -80 600 -80 {lab=c4a_n}
C {lab_pin.sym} 600 -80 2 0 {name=l115 lab=c4a_n}
N 500 -130 500 -150 {lab=vref}
C {lab_pin.sym} 500 -150 2 0 {name=l116 lab=vref}
N 500 -30 500 -10 {lab=vss}
C {lab_pin.sym} 500 -10 2 0 {name=l117 lab=vss}
C {dac_driver_16.sym} 500 80 0 0 {name=Xdrv_c4b_n}
N 440 80 400 80 {lab=ctl_c4b_n}
C {lab_pin.sym} 400 80 0 0 {name=l118 lab=ctl_c4b_n}
N 560 80 600 80 {lab=c4b_n}
C {lab_pin.sym} 600 80 2 0 {name=l119 lab=c4b_n}
N 500 30 500 10 {lab=vref}
C {lab_pin.sym} 500 10 2 0 {name=l120 lab=vref}
N 500 130 500 150 {lab=vss}
C {lab_pin.sym} 500 150 2 0 {name=l121 lab=vss}
C {dac_driver_8.sym} 500 240 0 0 {name=Xdrv_c5a_n}
N 440 240 400 240 {lab=ctl_c5a_n}
C {lab_pin.sym} 400 240 0 0 {name=l122 lab=ctl_c5a_n}
N 560 240 600 240 {lab=c5a_n}
C {lab_pin.sym} 600 240 2 0 {name=l123 lab=c5a_n}
N 500 190 500 170 {lab=vref}
C {lab_pin.sym} 500 170 2 0 {name=l124 lab=vref}
N 500 290 500 310 {lab=vss}
C {lab_pin.sym} 500 310 2 0 {name=l125 lab=vss}
C {dac_driver_8.sym} 500 400 0 0 {name=Xdrv_c5b_n}
N 440 400 400 400 {lab=ctl_c5b_n}
C {lab_pin.sym} 400 400 0 0 {name=l126 lab=ctl_c5b_n}
N 560 400 600 400 {lab=c5b_n}
C {lab_pin.sym} 600 400 2 0 {name=l127 lab=c5b_n}
N 500 350 500 330 {lab=vref}
C {lab_pin.sym} 500 330 2 0 {name=l128 lab=vref}
N 500 450 500 470 {lab=vss}
C {lab_pin.sym} 500 470 2 0 {name=l129 lab=vss}
C {dac_driver_8.sym} 500 560 0 0 {name=Xdrv_c6_n}
N 440 560 400 560 {lab=ctl_c6_n}
C {lab_pin.sym} 400 560 0 0 {name=l130 lab=ctl_c6_n}
N 560 560 600 560 {lab=c6_n}
C {lab_pin.sym} 600 560 2 0 {name=l131 lab=c6_n}
N 500 510 500 490 {lab=vref}
C {lab_pin.sym} 500 490 2 0 {name=l132 lab=vref}
N 500 610 500 630 {lab=vss}
C {lab_pin.sym} 500 630 2 0 {name=l133 lab=vss}
C {dac_driver_4.sym} 500 720 0 0 {name=Xdrv_c7_n}
N 440 720 400 720 {lab=ctl_c7_n}
C {lab_pin.sym} 400 720 0 0 {name=l134 lab=ctl_c7_n}
N 560 720 600 720 {lab=c7_n}
C {lab_pin.sym} 600 720 2 0 {name=l135 lab=c7_n}
N 500 670 500 650 {lab=vref}
C {lab_pin.sym} 500 650 2 0 {name=l136 lab=vref}
N 500 770 500 790 {lab=vss}
C {lab_pin.sym} 500 790 2 0 {name=l137 lab=vss}
C {dac_driver_4.sym} 500 880 0 0 {name=Xdrv_c8_n}
N 440 880 400 880 {lab=ctl_c8_n}
C {lab_pin.sym} 400 880 0 0 {name=l138 lab=ctl_c8_n}
N 560 880 600 880 {lab=c8_n}
C {lab_pin.sym} 600 880 2 0 {name=l139 lab=c8_n}
N 500 830 500 810 {lab=vref}
C {lab_pin.sym} 500 810 2 0 {name=l140 lab=vref}
N 500 930 500 950 {lab=vss}
C {lab_pin.sym} 500 950 2 0 {name=l141 lab=vss}
C {dac_driver_4.sym} 500 1040 0 0 {name=Xdrv_c9_n}
N 440 1040 400 1040 {lab=ctl_c9_n}
C {lab_pin.sym} 400 1040 0 0 {name=l142 lab=ctl_c9_n}
N 560 1040 600 1040 {lab=c9_n}
C {lab_pin.sym} 600 1040 2 0 {name=l143 lab=c9_n}
N 500 990 500 970 {lab=vref}
C {lab_pin.sym} 500 970 2 0 {name=l144 lab=vref}
N 500 1090 500 1110 {lab=vss}
C {lab_pin.sym} 500 1110 2 0 {name=l145 lab=vss}
T {DAC: the split array dac_array with one bottom-plate driver per switched group and side (architecture, sections 6.1 and 6.4): the cell LVS compares with the layout dac.} -1220 -1400 0 0 0.3 0.3 {}
T {Driver Xdrv_<group>_<side>: ctl_<group>_<side> low puts the group's bottom plate <group>_<side> on vref, high on vss. The ctl pins swing from vss to vdd.} -1220 -1370 0 0 0.3 0.3 {}
T {The dummy-weight units cd_p, cd_n sit on vss; the array's dummy ring is inside dac_array, on vss.} -1220 -1340 0 0 0.3 0.3 {}
T {Driver sizes by the group's units (w / l in um, fingers; one schematic per size, numbers on the devices):} -1220 -1310 0 0 0.3 0.3 {}
T {128 (C1a, C1b): dac_driver, nMOS 2 / 0.45 ng 2, pMOS 6 / 0.40 ng 4.   64 (C2a, C2b): dac_driver_64, nMOS 1 / 0.45 ng 1, pMOS 3 / 0.40 ng 2.} -1220 -1280 0 0 0.3 0.3 {}
T {32 (C3a, C3b): dac_driver_32, nMOS 0.5 / 0.45 ng 1, pMOS 1.5 / 0.40 ng 1.   16 (C4a, C4b): dac_driver_16, nMOS 0.3 / 0.45 ng 1, pMOS 0.75 / 0.40 ng 1.} -1220 -1250 0 0 0.3 0.3 {}
T {8 (C5a, C5b, C6): dac_driver_8, nMOS 0.3 / 0.45 ng 1, pMOS 0.4 / 0.40 ng 1.   4 and fewer (C7, C8, C9): dac_driver_4, nMOS 0.3 / 0.45 ng 1, pMOS 0.3 / 0.40 ng 1.} -1220 -1220 0 0 0.3 0.3 {}
