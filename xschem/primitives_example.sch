v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {mirror_n.sym} 0 0 0 0 {name=xmirror_n_1to4_small w=1u l=1u ng=1 reference=1 output=4}
C {iopin.sym} -60 0 2 0 {name=p1 lab=mirror_n_1to4_small_ref sim_pinnumber=1}
C {iopin.sym} 60 0 0 0 {name=p2 lab=mirror_n_1to4_small_out sim_pinnumber=2}
C {iopin.sym} 0 50 1 0 {name=p3 lab=mirror_n_1to4_small_vss sim_pinnumber=3}
C {mirror_p.sym} 400 0 0 0 {name=xmirror_p_1to1_large w=4u l=2u ng=2 reference=2 output=2}
C {iopin.sym} 340 0 2 0 {name=p4 lab=mirror_p_1to1_large_ref sim_pinnumber=4}
C {iopin.sym} 460 0 0 0 {name=p5 lab=mirror_p_1to1_large_out sim_pinnumber=5}
C {iopin.sym} 400 -50 3 0 {name=p6 lab=mirror_p_1to1_large_vdd sim_pinnumber=6}
C {mirror_n.sym} 800 0 0 0 {name=xmirror_n_1to8_large w=4u l=2u ng=2 reference=1 output=8}
C {iopin.sym} 740 0 2 0 {name=p7 lab=mirror_n_1to8_large_ref sim_pinnumber=7}
C {iopin.sym} 860 0 0 0 {name=p8 lab=mirror_n_1to8_large_out sim_pinnumber=8}
C {iopin.sym} 800 50 1 0 {name=p9 lab=mirror_n_1to8_large_vss sim_pinnumber=9}
C {diff_pair_n.sym} 0 300 0 0 {name=xpair_n_quad_large w=4u l=1u ng=2 units=2 dummies=4}
C {iopin.sym} -60 280 2 0 {name=p10 lab=pair_n_quad_large_inp sim_pinnumber=10}
C {iopin.sym} -60 320 2 0 {name=p11 lab=pair_n_quad_large_inn sim_pinnumber=11}
C {iopin.sym} 60 280 0 0 {name=p12 lab=pair_n_quad_large_outp sim_pinnumber=12}
C {iopin.sym} 60 320 0 0 {name=p13 lab=pair_n_quad_large_outn sim_pinnumber=13}
C {iopin.sym} 0 230 3 0 {name=p14 lab=pair_n_quad_large_tail sim_pinnumber=14}
C {iopin.sym} 0 370 1 0 {name=p15 lab=pair_n_quad_large_vss sim_pinnumber=15}
C {diff_pair_p.sym} 400 300 0 0 {name=xpair_p_row_small w=1u l=0.40u ng=1 units=2 dummies=2}
C {iopin.sym} 340 280 2 0 {name=p16 lab=pair_p_row_small_inp sim_pinnumber=16}
C {iopin.sym} 340 320 2 0 {name=p17 lab=pair_p_row_small_inn sim_pinnumber=17}
C {iopin.sym} 460 280 0 0 {name=p18 lab=pair_p_row_small_outp sim_pinnumber=18}
C {iopin.sym} 460 320 0 0 {name=p19 lab=pair_p_row_small_outn sim_pinnumber=19}
C {iopin.sym} 400 370 1 0 {name=p20 lab=pair_p_row_small_tail sim_pinnumber=20}
C {iopin.sym} 400 230 3 0 {name=p21 lab=pair_p_row_small_vdd sim_pinnumber=21}
C {diff_pair_p.sym} 800 300 0 0 {name=xpair_p_row_large w=4u l=1u ng=2 units=4 dummies=2}
C {iopin.sym} 740 280 2 0 {name=p22 lab=pair_p_row_large_inp sim_pinnumber=22}
C {iopin.sym} 740 320 2 0 {name=p23 lab=pair_p_row_large_inn sim_pinnumber=23}
C {iopin.sym} 860 280 0 0 {name=p24 lab=pair_p_row_large_outp sim_pinnumber=24}
C {iopin.sym} 860 320 0 0 {name=p25 lab=pair_p_row_large_outn sim_pinnumber=25}
C {iopin.sym} 800 370 1 0 {name=p26 lab=pair_p_row_large_tail sim_pinnumber=26}
C {iopin.sym} 800 230 3 0 {name=p27 lab=pair_p_row_large_vdd sim_pinnumber=27}
T {Each primitive's symbol at a size of the primitive gallery. Each net is named after the gallery cell and its port.} -100 -200 0 0 0.3 0.3 {}
