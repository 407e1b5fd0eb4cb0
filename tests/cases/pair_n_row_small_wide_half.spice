* gal_pair_n_row_small with the inp half (Mp) 2 % wider (1.02 um a unit), for the hand check of the pair bench
.subckt gal_pair_n_row_small inp inn outp outn tail vss
XMp outp inp tail vss sg13_hv_nmos w=1.02u l=0.45u ng=1 m=2
XMn outn inn tail vss sg13_hv_nmos w=1u l=0.45u ng=1 m=2
XMdummy vss vss vss vss sg13_hv_nmos w=1u l=0.45u ng=1 m=2
.ends
