* sample_switch in xschem's LVS form (make klvs-netlists), copied for tests/test_klvs.py
.subckt sample_switch vin vtop clk clkb vdd vss
*.PININFO vin:B vtop:B clk:I clkb:I vdd:B vss:B
MM1 vtop clk vin vss sg13_hv_nmos w=6u l=0.45u ng=4 m=1
MM2 vtop clkb vin vdd sg13_hv_pmos w=14u l=0.40u ng=8 m=1
.ends
