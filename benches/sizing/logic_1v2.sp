* logic_1v2: sample_switch and dac_driver driven from 1.2 V logic instead of vss-to-vdd levels
* driver asked to pull out to vss
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vctl ctl 0 1.2
Xd ctl out vref 0 dac_driver
* switch asked to turn on, vtop 1 mV above vin
Vin vin 0 1.0
Vdv vtop vin 1m
Vclk clk 0 1.2
Vclkb clkb 0 0
Xs vin vtop clk clkb vdd 0 sample_switch

.control
set num_threads=1
op
let out_low_v = v(out)
let iref_ua = -i(Vref) * 1e6
let ron_ohm = 1m / abs(i(Vdv))
print out_low_v iref_ua ron_ohm
.endc
.end
