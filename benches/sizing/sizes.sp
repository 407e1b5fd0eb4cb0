* chosen sizes, read by cells.sp
* l of the nMOS at Gat.a3 and of the pMOS at Gat.a4
.param wn_sw=6u ln_sw=0.45u ngn_sw=4 wp_sw=14u lp_sw=0.40u ngp_sw=8
.param wp_dr=6u lp_dr=0.40u ngp_dr=4 wn_dr=2u ln_dr=0.45u ngn_dr=2
