* driver_cgate: charge that one ctl cycle draws from the supply that drives ctl (the gate
* charge of dac_driver, with the output held at vref/2 through the 1.25 pF load's role being
* taken by an ideal source so that only the gate is counted). A 1 MHz vss-to-vdd square wave
* on ctl through a 0 V ammeter; charge = integral of the current while ctl rises.
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vout out 0 {vref/2}
Vctl ctlsrc 0 pulse(0 {vdd} 100n 1n 1n 499n 1u)
Vamm ctlsrc ctl 0
Xdut ctl out vref 0 dac_driver

.control
set num_threads=1
tran 10p 1.1u
meas tran q_rise integ i(Vamm) from=90n to=600n
let qg_fc = abs(q_rise) * 1e15
let ig_na = qg_fc * 1e-15 * 1e6 * 1e9
print qg_fc ig_na
.endc
.end
