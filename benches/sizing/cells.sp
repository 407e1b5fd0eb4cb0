* the two cells as subcircuits for the sizing runs only
* the netlists that signoff reads come from the cells' xschem schematics.

* transmission gate, on with clk = vdd and clkb = vss
.subckt sample_switch vin vtop clk clkb vdd vss
XMN vtop clk vin vss sg13_hv_nmos w={wn_sw} l={ln_sw} ng={ngn_sw} m=1
XMP vtop clkb vin vdd sg13_hv_pmos w={wp_sw} l={lp_sw} ng={ngp_sw} m=1
.ends sample_switch

* bottom-plate driver, out at vref with ctl = vss and at vss with ctl = vdd
.subckt dac_driver ctl out vref vss
XMP out ctl vref vref sg13_hv_pmos w={wp_dr} l={lp_dr} ng={ngp_dr} m=1
XMN out ctl vss vss sg13_hv_nmos w={wn_dr} l={ln_dr} ng={ngn_dr} m=1
.ends dac_driver
