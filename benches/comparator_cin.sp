* comparator_cin: capacitance into inp against its voltage, inn at each threshold level
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vclk clk 0 0
Ibias vdd ibias 1.2u
Vinp inp 0 1.0 ac 1
Vinn inn 0 1.0
Xdut inp inn outp outn clk en ibias vdd 0 comparator
.csparam en_high = {vdd}

* The short form, long = 0, takes the first and the last level of each instance and the ends of
* the v(inp) sweep. --at long=1 takes every level and every point.
.param long = 0
.csparam long = {long}

.control
set num_threads=1

* one case a column, bias currents IBIAS of cells/comparator_sizes.py, inn in mV, and ends 1
* for a case of the short form
* The fine comparator's inn is the other top plate, at the fine common mode, and a coarse
* one's a threshold level. The instance off has en low and no bias.
set names =    ( fine coarse coarse coarse coarse coarse off off  off  off  off  )
set currents = ( 1.2u 0.4u   0.4u   0.4u   0.4u   0.4u   0   0    0    0    0    )
set enables =  ( 1    1      1      1      1      1      0   0    0    0    0    )
set levels =   ( 1000 875    1000   1125   1500   1750   875 1000 1125 1500 1750 )
set ends =     ( 1    1      0      0      0      1      1   0    0    0    1    )
set number = 0
let largest_fine = 0
let largest_coarse = 0
let largest_off = 0
let smallest_fine = 1e6
let smallest_coarse = 1e6
let smallest_off = 1e6

* v(inp) at the ends of its range, or from 0.85 V to 1.85 V in 25 mV steps with every
* threshold level on the grid
if long = 0
  compose points values 850 1850
else
  if long = 1
    let points = 850 + 25 * vector(41)
  else
    echo "Error: long = $&long, neither 0 nor 1"
  end
end
let point_count = length(points)

* one AC point at 1 MHz a level, clk low
* The reset latch leaves the preamp amplifying, so the Miller part of its input devices is in.
foreach level_mv $levels
  let count = $number + 1
  set number = "$&count"
  set instance = $names[$number]
  if $ends[$number] = 1 or long = 1
    alter @ibias[dc] = $currents[$number]
    let value = $enables[$number] * en_high
    alter @ven[dc] = value
    let value = $level_mv * 1m
    alter @vinn[dc] = value
    let largest = 0
    let smallest = 1e6
    let index = 0
    repeat $&point_count
      let value = points[index] * 1m
      alter @vinp[dc] = value
      ac lin 1 1meg 1meg
      let cin_ff = real(-imag(i(vinp)) / (2 * pi * 1meg) * 1e15)
      set cin_ff_v = "$&cin_ff"
      destroy
      let largest = max(largest, $cin_ff_v)
      let smallest = min(smallest, $cin_ff_v)
      let index = index + 1
    end
    let cin_largest_ff_{$instance}_inn{$level_mv} = largest
    let cin_smallest_ff_{$instance}_inn{$level_mv} = smallest
    let cin_change_ff_{$instance}_inn{$level_mv} = largest - smallest
    print cin_largest_ff_{$instance}_inn{$level_mv} cin_smallest_ff_{$instance}_inn{$level_mv} cin_change_ff_{$instance}_inn{$level_mv}
    let largest_{$instance} = max(largest_{$instance}, largest)
    let smallest_{$instance} = min(smallest_{$instance}, smallest)
  end
end
let cin_largest_ff_fine = largest_fine
let cin_smallest_ff_fine = smallest_fine
let cin_largest_ff_coarse = largest_coarse
let cin_smallest_ff_coarse = smallest_coarse
let cin_largest_ff_off = largest_off
let cin_smallest_ff_off = smallest_off
print cin_largest_ff_fine cin_smallest_ff_fine cin_largest_ff_coarse cin_smallest_ff_coarse
print cin_largest_ff_off cin_smallest_ff_off

* the largest load of one top plate's four inputs, the fine and three coarse comparators
let cin_four_inputs_ff = largest_fine + 3 * largest_coarse
print cin_four_inputs_ff
.endc
.end
