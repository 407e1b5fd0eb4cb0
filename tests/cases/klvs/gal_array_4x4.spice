* gal_array_4x4 as cells/gallery.py lvs-netlists writes it, copied for tests/test_klvs.py
.subckt gal_array_4x4 top_p top_n a_p b_p a_n b_n vss
CC_a_p top_p a_p cap_cmim w=2.5u l=2.5u m=4
CC_b_p top_p b_p cap_cmim w=2.5u l=2.5u m=4
CC_a_n top_n a_n cap_cmim w=2.5u l=2.5u m=4
CC_b_n top_n b_n cap_cmim w=2.5u l=2.5u m=4
CC_dummy vss vss cap_cmim w=2.5u l=2.5u m=20
.ends
