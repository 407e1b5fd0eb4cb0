* comparator_range: trip point, decision time and recovery over the input common-mode range, fine and coarse bias
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Ibias vdd ibias 1.2u
Vhalf half 0 {vdd/2}

* clk crosses vdd/2 at 20.05 ns and 120.05 ns, high for 40 ns of each 100 ns cycle
* The first cycle starts 40 ns into its low phase, since the latch is reset at the operating point.
Vclk clk 0 pulse(0 {vdd} 20n 0.1n 0.1n 40n 100n)

* vid = v(inp) - v(inn) is the trip point plus the gain of Ebefore until 61 ns and plus the gain
* of Eafter from 61.2 ns. The common mode is v(base) plus the gain of Ecm until 61 ns.
Vbefore before 0 pwl(0 1 61n 1 61.2n 0)
Vafter after 0 pwl(0 0 61n 0 61.2n 1)
Vtrip trip 0 0
Eafter moved trip after 0 0
Ebefore id moved before 0 0
Vcm base 0 1.0
Ecm cm base before 0 0
Einp inp cm id 0 0.5
Einn inn cm id 0 -0.5
Xdut inp inn outp outn clk en ibias vdd 0 comparator

* the short form by default, the long form with signoff sim's --at long=1
.param long = 0
.csparam long = {long}

* Gear steps and a tenth of the default reltol, since trapezoidal steps fail to converge at
* some clk edges and the default reltol turns decisions up to 1.2 mV from the trip point.
* Steps of up to 0.5 ns in place of the tran step's 0.1 ns take a third of the run time, and
* on the extracted cell they moved a trip point by one step of the search and a decision by 2 ps.
.options method=gear reltol=1e-4

.control
set num_threads=1

* bias currents into ibias, IBIAS of cells/comparator_sizes.py
set names = ( fine coarse )
set currents = ( 1.2u 0.4u )

* Common modes in mV, each with its instance (1 fine, 2 coarse). The short form takes the ends
* of the range and the common modes of the recovery cases.
set levels = ( 850 1000 1500 1850 850 875 1000 1125 1500 1850 )
set instances = ( 1 1 1 1 2 2 2 2 2 2 )
set ends = ( 1 0 0 1 1 0 0 0 0 1 )

* Recovery cases, the largest step that each comparator sees between two decisions of a
* conversion, from its first cycle's inp and inn (mV) to half an LSB the other way at the common
* mode after it. coarseK compares a top plate with level K of each coarse cycle (ascending), and
* the fine comparator sees the C3 + C4 step of cycle 2 at the lift of C5b.
set recoveries = ( fine_rise fine_fall coarse0_rise coarse1_rise coarse1_fall coarse2_rise coarse2_fall )
set recovery_instances = ( 1 1 2 2 2 2 2 )
set recovery_levels = ( 1000 1000 875 1000 1000 1125 1125 )
set recovery_inp = ( 843.75 1218.75 218.75 343.75 1843.75 468.75 1968.75 )
set recovery_inn = ( 1218.75 843.75 1000 1500 1500 1750 1750 )

* The decision's trip point lies within the span about the preamp's, since the latch's offset
* enters divided by the preamp's gain. Five halvings of the span leave 0.125 mV.
set span = 2m

if (long ne 0) & (long ne 1)
  echo "Error: long = $&long, neither 0 nor 1"
end
set row = 0
let delay_worst = 0
let trip_worst = 0

foreach level_mv $levels
  let count = $row + 1
  set row = "$&count"
  set number = $instances[$row]
  set instance = $names[$number]
  set case = {$instance}_cm{$level_mv}
  let value = $level_mv * 1m

  * decisions at this common mode: each end of the span, the same vid in both cycles, half an
  * LSB each side after a decision the other way, and the recovery cases, which may go wrong
  set decisions = ( high_end low_end )
  set kinds = ( 1 1 )
  set sides = ( 1 -1 )
  set before_gains = ( 0 0 )
  set after_gains = ( 0 0 )
  set cm_gains = ( 0 0 )
  set searched = 0
  if ($ends[$row] = 1) | (long = 1)
    set searched = 1
    set decisions = ( $decisions above below )
    set kinds = ( $kinds 2 2 )
    set sides = ( $sides 1 -1 )
    set before_gains = ( $before_gains -1.953m 1.953m )
    set after_gains = ( $after_gains 1.953m -1.953m )
    set cm_gains = ( $cm_gains 0 0 )
  end
  set index = 0
  foreach recovery $recoveries
    let count = $index + 1
    set index = "$&count"
    if ($recovery_instances[$index] = $number) & ($recovery_levels[$index] = $level_mv)
      set searched = 1
      let vid = ($recovery_inp[$index] - $recovery_inn[$index]) * 1m
      let expected = 1
      if vid > 0
        let expected = -1
      end
      let recovery_gain = expected * 1.953m
      let cm_gain = ($recovery_inp[$index] + $recovery_inn[$index]) / 2 * 1m - value
      set decisions = ( $decisions $recovery )
      set kinds = ( $kinds 3 )
      set sides = ( $sides "$&expected" )
      set before_gains = ( $before_gains "$&vid" )
      set after_gains = ( $after_gains "$&recovery_gain" )
      set cm_gains = ( $cm_gains "$&cm_gain" )
    end
  end

  if $searched = 1
    alter @ibias[dc] = $currents[$number]
    alter @vcm[dc] = value
    alter ebefore gain = 0
    alter eafter gain = 0
    alter ecm gain = 0

    * trip point of the preamp, with clk low
    dc vtrip -150m 150m 0.5m
    meas dc preamp_trip_v when v(xdut.preamp_p)=v(xdut.preamp_n)
    let low = preamp_trip_v - $span
    let high = preamp_trip_v + $span
    set preamp_trip_v = "$&preamp_trip_v"
    set span_low_v = "$&low"
    set span_high_v = "$&high"
    destroy

    * bisection of the span, from the second of two equal decisions
    set low_v = $span_low_v
    set high_v = $span_high_v
    repeat 5
      let middle = (($low_v) + ($high_v)) / 2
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
    let trip_v = (($low_v) + ($high_v)) / 2
    set trip_v = "$&trip_v"
    alter @vtrip[dc] = $trip_v
    let preamp_trip_mv_{$case} = $preamp_trip_v * 1000
    let trip_mv_{$case} = $trip_v * 1000
    print preamp_trip_mv_{$case} trip_mv_{$case}
    let trip_worst = max(trip_worst, abs(trip_mv_{$case}))

    * The ends and the recovery cases give vid itself in the first cycle, less the trip point.
    * Kinds 1 and 2 must go their way within 30 ns or the run is void, and kind 2 counts for
    * delay_ns. The preamp's difference is read just before clk rises.
    set index = 0
    foreach decision $decisions
      let count = $index + 1
      set index = "$&count"
      set kind = $kinds[$index]
      set side = $sides[$index]
      let before_gain = $before_gains[$index]
      let after_gain = $after_gains[$index]
      if $kind = 1
        let before_gain = ($preamp_trip_v) + $side * $span - ($trip_v)
        let after_gain = before_gain
      end
      if $kind = 3
        let before_gain = before_gain - ($trip_v)
      end
      alter ebefore gain = before_gain
      alter eafter gain = after_gain
      alter ecm gain = $cm_gains[$index]
      tran 0.1n 151n 0 0.5n
      let lead = $side * (v(outp) - v(outn)) - v(half)
      let preamp = v(xdut.preamp_p) - v(xdut.preamp_n)
      meas tran lead_v max lead from=120.05n to=150.05n
      meas tran preamp_v find preamp at=120n
      set preamp_text = "$&preamp_v"
      set right = 0
      if lead_v > 0
        set right = 1
      end
      if ($right = 1) | ($kind < 3)
        meas tran decided_s when lead=0 rise=1 from=120.05n to=150.05n
        let delay = (decided_s - 120.05n) * 1e9
        set delay_text = "$&delay"
      end
      destroy
      if $kind = 1
        let delay_ns_{$case}_{$decision} = $delay_text
        print delay_ns_{$case}_{$decision}
      end
      if $kind = 2
        let delay_ns_{$case}_{$decision} = $delay_text
        let preamp_mv_{$case}_{$decision} = $preamp_text * 1000
        print delay_ns_{$case}_{$decision} preamp_mv_{$case}_{$decision}
        let delay_worst = max(delay_worst, $delay_text)
      end
      if $kind = 3

        * The fine comparator recovers at every corner after extraction, so its wrong recovery
        * voids the run. A coarse comparator's does not, as it is a listed miss.
        if ($right = 0) & ($number = 1)
          echo "Error: the fine comparator decided recovery case $decision the wrong way"
        end
        let recovery_{$decision} = $right
        let recovery_preamp_mv_{$decision} = $preamp_text * 1000
        print recovery_{$decision} recovery_preamp_mv_{$decision}
        if $right = 1
          let recovery_delay_ns_{$decision} = $delay_text
          print recovery_delay_ns_{$decision}
        end
      end
    end
  end
end
let delay_ns = delay_worst
let trip_largest_mv = trip_worst
print delay_ns trip_largest_mv
.endc
.end
