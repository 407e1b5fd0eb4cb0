* gal_pair_p_row_small with the inp half (Mp) 2 % wider (1.02 um a unit), for the hand check of the pair bench
.subckt gal_pair_p_row_small inp inn outp outn tail vdd
XMp outp inp tail vdd sg13_hv_pmos w=1.02u l=0.4u ng=1 m=2
XMn outn inn tail vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=2
XMdummy vdd vdd vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1 m=2
.ends
