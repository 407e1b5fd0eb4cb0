* cap_off: capacitance of sample_switch at vtop when off (hold: clk = vss, clkb = vdd)
* vin and vtop both sit at 1.0 V (mid-range); a 1 V AC source on vtop at 1 MHz gives
* C = Im(I) / (2 pi f). Every other node is AC ground, so this is the whole load that
* the switch puts on the top plate (junction to bulk plus overlap to gates and vin).
Vdd vdd 0 {vdd}
Vclk clk 0 0
Vclkb clkb 0 {vdd}
Vin vin 0 1.0
Vt vtop 0 dc 1.0 ac 1
Xdut vin vtop clk clkb vdd 0 sample_switch

.control
set num_threads=1
op
ac lin 1 1e6 1e6
let cap = -imag(i(Vt)) / (2 * pi * 1e6)
let c_off_ff = 1e15 * cap
print c_off_ff
.endc
.end
