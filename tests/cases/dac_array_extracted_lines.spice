* Lines of dac_array as signoff's "c" extraction writes them, cut to the C9 units, one dummy,
* the top plates' wiring to C9, to ground and to each other, and the substrate's ties.
.subckt dac_array dacp dacn c1a_p c1b_p c2a_p c2b_p c3a_p c3b_p c4a_p c4b_p c5a_p c5b_p c6_p c7_p c8_p c9_p cd_p c1a_n c1b_n c2a_n c2b_n c3a_n c3b_n c4a_n c4b_n c5a_n c5b_n c6_n c7_n c8_n c9_n cd_n vss
X5 vss vss cap_cmim l=2.5u w=2.5u
X784 dacp c9_p cap_cmim l=2.5u w=2.5u
X798 dacn c9_n cap_cmim l=2.5u w=2.5u
Cw526 c9_n dacn 3.4768e-16
Cw531 c9_p dacn 3.218e-17
Cw532 c9_p dacp 3.0792e-16
Cw543 dacn dacp 2.64223e-14
Cw544 dacn untied_substrate 1.12219e-14
Cw545 dacn vss 1.16333e-14
Cw546 dacp untied_substrate 1.77463e-14
Cw547 dacp vss 2.7303e-14
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends dac_array
