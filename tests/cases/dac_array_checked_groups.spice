* A cut-down dac_array netlist for the tests of benches/array_weights.py: the two checked
* groups of each side, C1a as one line with m=128 in place of the extraction's 128 lines,
* and a wiring capacitor from each top plate to ground.
.subckt dac_array dacp dacn c1a_p c9_p c1a_n c9_n vss
X0 dacp c1a_p cap_cmim l=2.5u w=2.5u m=128
X1 dacn c1a_n cap_cmim l=2.5u w=2.5u m=128
X2 dacp c9_p cap_cmim l=2.5u w=2.5u
X3 dacn c9_n cap_cmim l=2.5u w=2.5u
Cw0 c1a_p dacp 2.5e-14
Cw1 dacp vss 4.0e-14
Cw2 dacn dacp 2.0e-14
Cw3 dacn untied_substrate 1.5e-14
.ends dac_array
