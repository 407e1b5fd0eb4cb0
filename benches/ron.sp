* ron: on-resistance of sample_switch over the input range
* switch on, vtop held 1 mV above vin
Vdd vdd 0 {vdd}
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Vin vin 0 0
Vdv vtop vin 1m
Xdut vin vtop clk clkb vdd 0 sample_switch

* vin from 0 to vref in 10 mV steps
.control
set num_threads=1
dc Vin 0 2.0 0.01
let ron = 1m / abs(i(Vdv))
meas dc ron_max_ohm max ron
meas dc ron_at_vcm_ohm find ron at=1.0
print ron_max_ohm ron_at_vcm_ohm
.endc
.end
