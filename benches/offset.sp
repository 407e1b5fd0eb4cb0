* offset: trip point of the fine comparator's decision, latch included, by bisection about the
* preamp's trip point
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ibias vdd ibias 1.2u
Vhalf half 0 {vdd/2}
Vclk clk 0 pulse(0 {vdd} 20n 0.1n 0.1n 40n 100n)

* inputs about the fine common mode, vid = v(inp) - v(inn)
Vcm cm 0 {vref/2}
Vid id 0 0
Einp inp cm id 0 0.5
Einn inn cm id 0 -0.5
Xdut inp inn outp outn clk en ibias vdd 0 comparator

* Gear steps and a tenth of the default reltol, since trapezoidal steps fail to converge at
* some clk edges and the default reltol turns decisions up to 1.2 mV from the trip point.
* Steps of up to 0.5 ns in place of the tran step's 0.1 ns take a third of the run time, and
* on the extracted cell they moved a trip point by one step of the search and a decision by 2 ps.
.options method=gear reltol=1e-4

.control
set num_threads=1

* trip point of the preamp, clk low
* A trip point outside the sweep leaves the measure empty and voids the run.
dc Vid -150m 150m 1m
meas dc trip_v when v(xdut.preamp_p)=v(xdut.preamp_n)
let preamp_trip_mv = trip_v * 1000
print preamp_trip_mv
let high = trip_v + 8m
let low = trip_v - 8m
set high_v = "$&high"
set low_v = "$&low"
destroy

* Each step decides twice and reads the second decision, 30 ns after clk rises through vdd/2
* at 120.05 ns. A first decision from the operating point starts from a state that no decision
* in the converter sees, and on the extracted cell it turned 4.6 mV away. The first cycle
* starts 40 ns into its low phase, since the latch is reset at the operating point.

* span ends, 8 mV about the preamp's trip point, each decided its way within 30 ns
* The span holds the latch's part of the trip point, -4.7 mV to +3.1 mV over 40 mismatch samples.
* A trip point outside the span turns one end the wrong way, and the run is void.
alter @vid[dc] = $high_v
tran 0.1n 151n 0 0.5n
let decision = v(outp) - v(outn)
meas tran high_end_s when decision=v(half) rise=1 from=120.05n to=150.05n
let high_end_ns = (high_end_s - 120.05n) * 1e9
print high_end_ns
destroy
alter @vid[dc] = $low_v
tran 0.1n 151n 0 0.5n
let decision = v(outn) - v(outp)
meas tran low_end_s when decision=v(half) rise=1 from=120.05n to=150.05n
let low_end_ns = (low_end_s - 120.05n) * 1e9
print low_end_ns
destroy

* bisection, 16 uV left
repeat 10
  let middle = ($low_v + $high_v) / 2
  set middle_v = "$&middle"
  alter @vid[dc] = $middle_v
  tran 0.1n 151n 0 0.5n
  meas tran outp_v find v(outp) at=150.05n
  meas tran outn_v find v(outn) at=150.05n
  if outp_v > outn_v
    set high_v = "$middle_v"
  else
    set low_v = "$middle_v"
  end
  destroy
end
let vos_mv = ($low_v + $high_v) / 2 * 1000
print vos_mv
.endc
.end
