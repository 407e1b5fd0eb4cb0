* Chosen sizes, read by cells.sp; README.md gives the runs that chose them.
* sample_switch: nMOS 6 um / 0.45 um (Gat.a3), 4 fingers of 1.5 um;
*                pMOS 14 um / 0.40 um (Gat.a4), 8 fingers of 1.75 um.
* dac_driver:    pMOS 6 um / 0.40 um (Gat.a4), 4 fingers of 1.5 um;
*                nMOS 2 um / 0.45 um (Gat.a3), 2 fingers of 1.0 um.
.param wn_sw=6u ln_sw=0.45u ngn_sw=4 wp_sw=14u lp_sw=0.40u ngp_sw=8
.param wp_dr=6u lp_dr=0.40u ngp_dr=4 wn_dr=2u ln_dr=0.45u ngn_dr=2
