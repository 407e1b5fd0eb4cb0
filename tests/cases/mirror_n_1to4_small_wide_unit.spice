* gal_mirror_n_1to4_small with one of its four output units 10 % wider (1.1 um), for the hand check of the mirror bench
.subckt gal_mirror_n_1to4_small ref out vss
XMref ref ref vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XMout out ref vss vss sg13_hv_nmos w=1u l=1u ng=1 m=3
XMwide out ref vss vss sg13_hv_nmos w=1.1u l=1u ng=1 m=1
XMdummy vss vss vss vss sg13_hv_nmos w=1u l=1u ng=1 m=2
.ends
