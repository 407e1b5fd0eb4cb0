* comparator, extracted: the preamp's units and dummies, drain and source of fold_p's units swapped
.subckt comparator inp inn outp outn clk en ibias vdd vss
X10 preamp_p__a_1_2t0 inp__label0xt1 tail_p__a_3_4t0 vdd__label7xt1 sg13_hv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.5u pre_layout=0
X11 preamp_p__a_1_2t1 inp__label0xt2 tail_p__a_3_4t1 vdd__label7xt1 sg13_hv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.5u pre_layout=0
X12 preamp_n__a_5_6t0 inn__label1xt1 tail_p__a_3_4t2 vdd__label7xt1 sg13_hv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.5u pre_layout=0
X13 preamp_n__a_5_6t1 inn__label1xt2 tail_p__a_3_4t3 vdd__label7xt1 sg13_hv_pmos ad=1.02p pd=6.68u as=1.02p ps=6.68u w=3u l=0.5u pre_layout=0
X14 vdd__label7xt2 vdd__label7xt3 vdd__label7xt4 vdd__label7xt1 sg13_hv_pmos ad=1.02p pd=6.68u as=0 ps=0 w=3u l=0.5u pre_layout=0
X15 vdd__label7xt5 vdd__label7xt6 vdd__label7xt7 vdd__label7xt1 sg13_hv_pmos ad=1.02p pd=6.68u as=0 ps=0 w=3u l=0.5u pre_layout=0
X20 fold_p inp__label0xt3 tail_n__a_7_8t0 vss__label8xt1 sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X21 fold_p inp__label0xt4 tail_n__a_7_8t1 vss__label8xt1 sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X22 fold_n inn__label1xt3 tail_n__a_7_8t2 vss__label8xt1 sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X23 fold_n inn__label1xt4 tail_n__a_7_8t3 vss__label8xt1 sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.45u pre_layout=0
X30 preamp_p__a_1_2t2 preamp_p__a_1_2t3 vss__label8xt2 vss__label8xt1 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X31 preamp_p__a_1_2t4 preamp_p__a_1_2t5 vss__label8xt3 vss__label8xt1 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X32 preamp_n__a_5_6t2 preamp_n__a_5_6t3 vss__label8xt4 vss__label8xt1 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X33 preamp_n__a_5_6t4 preamp_n__a_5_6t5 vss__label8xt5 vss__label8xt1 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X40 vdd__label7xt8 fold_p__a_9_1t0 fold_p__a_9_1t1 vdd__label7xt1 sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
X41 vdd__label7xt9 fold_p__a_9_1t2 fold_p__a_9_1t3 vdd__label7xt1 sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
X42 vdd__label7xt10 fold_p__a_9_1t4 preamp_n__a_5_6t6 vdd__label7xt1 sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
X43 vdd__label7xt11 fold_p__a_9_1t5 preamp_n__a_5_6t7 vdd__label7xt1 sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
X50 fold_n__a_2_3t0 fold_n__a_2_3t1 vdd__label7xt12 vdd__label7xt1 sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
X51 fold_n__a_2_3t2 fold_n__a_2_3t3 vdd__label7xt13 vdd__label7xt1 sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
X52 preamp_p__a_1_2t6 fold_n__a_2_3t4 vdd__label7xt14 vdd__label7xt1 sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
X53 preamp_p__a_1_2t7 fold_n__a_2_3t5 vdd__label7xt15 vdd__label7xt1 sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=1u pre_layout=0
.ends
