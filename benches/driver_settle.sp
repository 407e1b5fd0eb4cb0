* driver_settle: dac_driver alone into an ideal 1.25 pF, 1 mV settling of each edge
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vctl ctl 0 pulse({vdd} 0 10n 1n 1n 99n 200n)

* 128 units of 9.8 fF without wiring: the cell's own load, not the dac's (dac_settle bench)
Cload out 0 1.2544p
Xdut ctl out vref 0 dac_driver

.control
set num_threads=1
tran 20p 210n

* 1 mV settling from the start of each control edge
meas tran out_high_v find v(out) at=109n
meas tran out_low_v find v(out) at=209n
let vth_rise = out_high_v - 1m
let vth_fall = out_low_v + 1m
meas tran t_rise_s when v(out)=vth_rise cross=LAST from=10n to=110n
meas tran t_fall_s when v(out)=vth_fall cross=LAST from=110n to=210n
let settle_rise_ns = (t_rise_s - 10n) * 1e9
let settle_fall_ns = (t_fall_s - 110n) * 1e9
let settle_ns = max(settle_rise_ns, settle_fall_ns)
let out_swing_v = out_high_v - out_low_v
print settle_ns out_swing_v settle_rise_ns settle_fall_ns
.endc
.end
