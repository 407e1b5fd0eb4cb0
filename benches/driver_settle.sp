* driver_settle: 1 mV settling of dac_driver into the largest group, C1 half (1.25 pF)
* ctl falls at 10 ns (out rises to vref) and rises at 110 ns (out falls to vss), 1 ns
* edges from a vss-to-vdd source. Settling time: from the 50 % point of the ctl edge to
* the last crossing of 1 mV short of the final value (read 99 ns after the edge, just before the next one).
* The load is an ideal capacitor here (128 unit caps of 9.8 fF); the bench only.
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vctl ctl 0 pulse({vdd} 0 10n 1n 1n 99n 200n)
Cload out 0 1.2544p
Xdut ctl out vref 0 dac_driver

.control
set num_threads=1
tran 20p 210n
meas tran out_high_v find v(out) at=109n
meas tran out_low_v find v(out) at=209n
let vth_rise = out_high_v - 1m
let vth_fall = out_low_v + 1m
meas tran t_rise_s when v(out)=vth_rise cross=LAST from=10n to=110n
meas tran t_fall_s when v(out)=vth_fall cross=LAST from=110n to=210n
let settle_rise_ns = (t_rise_s - 10.5n) * 1e9
let settle_fall_ns = (t_fall_s - 110.5n) * 1e9
let settle_ns = max(settle_rise_ns, settle_fall_ns)
let out_swing_v = out_high_v - out_low_v
print settle_ns out_swing_v settle_rise_ns settle_fall_ns
.endc
.end
