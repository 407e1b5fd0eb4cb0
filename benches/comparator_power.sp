* comparator_power: mean supply current of a fine and of a coarse comparator over a conversion at 1 MS/s
Vhalf half 0 {vdd/2}
Ven en 0 {vdd}
Vinp inp 0 1.002
Vinn inn 0 1.0

* each comparator on its own supply, which also feeds its bias, and 10 fF of logic an output
* fine comparator, cycles 3 to 8 of a 1 us conversion
Vdd_fine vdd_fine 0 {vdd}
Ibias_fine vdd_fine ibias_fine 1.2u
Vclk_fine clk_fine 0 pwl(0 0 460n 0 460.1n {vdd} 499.9n {vdd} 500n 0 560n 0
+ 560.1n {vdd} 599.9n {vdd} 600n 0 660n 0 660.1n {vdd} 699.9n {vdd}
+ 700n 0 760n 0 760.1n {vdd} 799.9n {vdd} 800n 0 860n 0
+ 860.1n {vdd} 899.9n {vdd} 900n 0 960n 0 960.1n {vdd} 999.9n {vdd}
+ 1000n 0) r=0
Xfine inp inn outp_fine outn_fine clk_fine en ibias_fine vdd_fine 0 comparator
Cfine_p outp_fine 0 10f
Cfine_n outn_fine 0 10f

* coarse comparator, cycles 1 and 2
Vdd_coarse vdd_coarse 0 {vdd}
Ibias_coarse vdd_coarse ibias_coarse 0.4u
Vclk_coarse clk_coarse 0 pwl(0 0 260n 0 260.1n {vdd} 299.9n {vdd} 300n 0 360n 0
+ 360.1n {vdd} 399.9n {vdd} 400n 0 1000n 0) r=0
Xcoarse inp inn outp_coarse outn_coarse clk_coarse en ibias_coarse vdd_coarse 0 comparator
Ccoarse_p outp_coarse 0 10f
Ccoarse_n outn_coarse 0 10f

* Gear steps and a tenth of the default reltol, since trapezoidal steps fail to converge at
* some clk edges and the default reltol turns decisions up to 1.2 mV from the trip point.
* Steps of up to 0.5 ns in place of the tran step's 0.1 ns take a third of the run time.
.options method=gear reltol=1e-4

.control
set num_threads=1
tran 0.1n 3u 0 0.5n

* second conversion, every decision in it, whichever way the cell's offset turns it
let either_fine = v(outp_fine) + v(outn_fine)
let either_coarse = v(outp_coarse) + v(outn_coarse)
meas tran decided_fine_s when either_fine=v(half) rise=6 from=2u to=3u
meas tran decided_coarse_s when either_coarse=v(half) rise=2 from=2u to=3u
let last_fine_ns = (decided_fine_s - 2u) * 1e9
let last_coarse_ns = (decided_coarse_s - 2u) * 1e9
print last_fine_ns last_coarse_ns
meas tran current_fine_a avg i(vdd_fine) from=2u to=3u
meas tran current_coarse_a avg i(vdd_coarse) from=2u to=3u
let idd_fine_ua = -current_fine_a * 1e6
let idd_coarse_ua = -current_coarse_a * 1e6

* the core's seven comparators, one fine and six coarse
let idd_comparators_ua = idd_fine_ua + 6 * idd_coarse_ua
print idd_fine_ua idd_coarse_ua idd_comparators_ua
.endc
.end
