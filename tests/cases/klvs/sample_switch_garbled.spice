* sample_switch with a transistor line cut short, a planted garbled netlist
.subckt sample_switch vin vtop clk clkb vdd vss
MM1 vtop clk vin
.ends
