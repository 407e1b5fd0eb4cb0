* comparator_range: trip point and decision time over the input common-mode range, fine and coarse bias
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ibias vdd ibias 1.6u
Vhalf half 0 {vdd/2}

* clk crosses vdd/2 at 20.05 ns and 120.05 ns, high for 40 ns of each 100 ns cycle
* The first cycle starts 40 ns into its low phase, since the latch is reset at the operating point.
Vclk clk 0 pulse(0 {vdd} 20n 0.1n 0.1n 40n 100n)

* vid = v(inp) - v(inn), the trip point less d in the first cycle and plus d from 61 ns,
* with d the gain of Estep
Vcm cm 0 1.0
Vtrip trip 0 0
Vpattern pattern 0 pwl(0 -1 61n -1 61.2n 1)
Estep id trip pattern 0 0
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

* bias currents into ibias, IBIAS of cells/comparator_sizes.py
set names = ( fine coarse )
set currents = ( 1.6u 0.4u )
set levels = ( 850 1000 1500 1850 )
set store = $curplot
set number = 0
let delay_worst = 0
let trip_worst = 0

* A wrong decision, or one later than 30 ns after clk's rise at 160.05 ns, leaves its measure
* empty and voids the run.
foreach current $currents
  let count = $number + 1
  set number = "$&count"
  set instance = $names[$number]
  alter @ibias[dc] = $current
  foreach level_mv $levels
    set case = {$instance}_cm{$level_mv}
    let value = $level_mv * 1m
    alter @vcm[dc] = value
    alter estep gain = 0

    * trip point, 0.15 mV left, from the second of two equal decisions a step
    set low_v = -150m
    set high_v = 150m
    repeat 11
      let middle = ($low_v + $high_v) / 2
      set middle_v = "$&middle"
      alter @vtrip[dc] = $middle_v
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
    let trip_v = ($low_v + $high_v) / 2
    alter @vtrip[dc] = trip_v
    let trip_mv_{$case} = trip_v * 1000
    print trip_mv_{$case}
    let {$store}.trip_worst = max({$store}.trip_worst, abs(trip_mv_{$case}))


    * half an LSB each side, after a decision the other way
    alter estep gain = 1.953m
    tran 0.1n 151n 0 0.5n
    let decision = v(outp) - v(outn)
    meas tran above_s when decision=v(half) rise=1 from=120.05n to=150.05n
    let delay_ns_{$case}_above = (above_s - 120.05n) * 1e9
    print delay_ns_{$case}_above
    let {$store}.delay_worst = max({$store}.delay_worst, delay_ns_{$case}_above)
    destroy

    alter estep gain = -1.953m
    tran 0.1n 151n 0 0.5n
    let decision = v(outn) - v(outp)
    meas tran below_s when decision=v(half) rise=1 from=120.05n to=150.05n
    let delay_ns_{$case}_below = (below_s - 120.05n) * 1e9
    print delay_ns_{$case}_below
    let {$store}.delay_worst = max({$store}.delay_worst, delay_ns_{$case}_below)
    destroy
  end
end
let delay_ns = delay_worst
let trip_largest_mv = trip_worst
print delay_ns trip_largest_mv
.endc
.end
