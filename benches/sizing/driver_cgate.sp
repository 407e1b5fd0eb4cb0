* driver_cgate: gate charge of dac_driver, drawn from the supply that drives ctl
* an ideal source holds out at vref/2 in place of the load, so that only the gate is counted.
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vout out 0 {vref/2}
* ctl, a 1 MHz square wave from vss to vdd through an ammeter
Vctl ctlsrc 0 pulse(0 {vdd} 100n 1n 1n 499n 1u)
Vamm ctlsrc ctl 0
Xdut ctl out vref 0 dac_driver

* charge, the integral of the current while ctl rises
.control
set num_threads=1
tran 10p 1.1u
meas tran q_rise integ i(Vamm) from=90n to=600n
let qg_fc = abs(q_rise) * 1e15
let ig_na = qg_fc * 1e-15 * 1e6 * 1e9
print qg_fc ig_na
.endc
.end
