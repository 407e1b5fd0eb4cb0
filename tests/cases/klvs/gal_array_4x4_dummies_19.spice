* gal_array_4x4 with 19 dummy units in place of 20, a planted mismatch
.subckt gal_array_4x4 top_p top_n a_p b_p a_n b_n vss
CC_a_p top_p a_p cap_cmim w=2.5u l=2.5u m=4
CC_b_p top_p b_p cap_cmim w=2.5u l=2.5u m=4
CC_a_n top_n a_n cap_cmim w=2.5u l=2.5u m=4
CC_b_n top_n b_n cap_cmim w=2.5u l=2.5u m=4
CC_dummy vss vss cap_cmim w=2.5u l=2.5u m=19
.ends
