* cap_off: capacitance of sample_switch at vtop when off
* switch off, vin and vtop at mid-range
* every other node is AC ground, so the figure is the whole load that the switch puts on the
* top plate, junctions to bulk and overlap to the gates and vin.
Vdd vdd 0 {vdd}
Vclk clk 0 0
Vclkb clkb 0 {vdd}
Vin vin 0 1.0
Vt vtop 0 dc 1.0 ac 1
Xdut vin vtop clk clkb vdd 0 sample_switch

* C = Im(I) / (2 pi f) at 1 MHz
.control
set num_threads=1
op
ac lin 1 1e6 1e6
let cap = -imag(i(Vt)) / (2 * pi * 1e6)
let c_off_ff = 1e15 * cap
print c_off_ff
.endc
.end
