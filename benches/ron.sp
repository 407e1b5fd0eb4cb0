* ron: on-resistance of sample_switch over the input range
* Tracking (clk = vdd, clkb = vss); vtop is held 1 mV above vin and the DC sweep of vin
* from 0 to 2.0 V (vref) reads the switch current. Ron = 1 mV / I; 10 mV steps.
Vdd vdd 0 {vdd}
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Vin vin 0 0
Vdv vtop vin 1m
Xdut vin vtop clk clkb vdd 0 sample_switch

.control
set num_threads=1
dc Vin 0 2.0 0.01
let ron = 1m / abs(i(Vdv))
meas dc ron_max_ohm max ron
meas dc ron_at_vcm_ohm find ron at=1.0
print ron_max_ohm ron_at_vcm_ohm
.endc
.end
