* kickback: steps on a 5 pF top plate at inp from the comparator's decisions and from en
Vdd vdd 0 {vdd}
Ibias vdd ibias 1.2u
Vhalf half 0 {vdd/2}
Vinn inn 0 1.0

* top plate of 5 pF, sampled at 1.0 V until 50 ns, and a bottom plate that moves it 50 mV
* above and below inn between decisions, well past the extracted cell's offset
Vsample sample 0 1.0
Vopen open 0 pwl(0 1 50n 1 51n 0)
Ssample inp sample open 0 sampling
.model sampling sw vt=0.5 vh=0.1 ron=10 roff=1e16
Cground inp 0 4p
Cstep inp bottom 1p
Vbottom bottom 0 pwl(0 0 120n 0 121n 250m 220n 250m 221n -250m 320n -250m 321n 250m 420n 250m 421n -250m)

* four decisions from 160 ns, then en low from 550 ns to 650 ns with clk low
Vclk clk 0 pwl(0 0 160n 0 160.1n {vdd} 200n {vdd} 200.1n 0 260n 0 260.1n {vdd} 300n {vdd} 300.1n 0
+ 360n 0 360.1n {vdd} 400n {vdd} 400.1n 0 460n 0 460.1n {vdd} 500n {vdd} 500.1n 0)
Ven en 0 pwl(0 {vdd} 550n {vdd} 551n 0 650n 0 651n {vdd})
Xdut inp inn outp outn clk en ibias vdd 0 comparator

* Gear steps and a tenth of the default reltol, since trapezoidal steps fail to converge at
* some clk edges and the default reltol turns decisions up to 1.2 mV from the trip point.
.options method=gear reltol=1e-4

.control
set num_threads=1

* bias currents into ibias, IBIAS of cells/comparator_sizes.py
set names = ( fine coarse )
set currents = ( 1.2u 0.4u )
set number = 0
let lsb = 2.0 / 512
let kick_lsb = 0
let cycle_kick_lsb = 0
let kick_peak_lsb = 0
let en_step_lsb = 0

foreach current $currents
  let count = $number + 1
  set number = "$&count"
  set instance = $names[$number]
  alter @ibias[dc] = $current
  tran 50p 710n

  * decisions 1 and 3 above inn, 2 and 4 below it
  * A wrong or late decision leaves its measure empty and voids the run.
  let decision = v(outp) - v(outn)
  let flipped = v(outn) - v(outp)
  meas tran decided_1_s when decision=v(half) rise=1 from=160.05n to=190.05n
  meas tran decided_2_s when flipped=v(half) rise=1 from=260.05n to=290.05n
  meas tran decided_3_s when decision=v(half) rise=1 from=360.05n to=390.05n
  meas tran decided_4_s when flipped=v(half) rise=1 from=460.05n to=490.05n
  let delay_1 = decided_1_s - 160.05n
  let delay_2 = decided_2_s - 260.05n
  let delay_3 = decided_3_s - 360.05n
  let delay_4 = decided_4_s - 460.05n
  let delay_ns_{$instance} = max(max(delay_1, delay_2), max(delay_3, delay_4)) * 1e9
  print delay_ns_{$instance}

  * The plate is read on the 50 ps grid with let, which keeps 12 digits where meas keeps 7.
  * plate before a decision, at its end, after the reset, and its peak
  linearize v(inp)
  let plate = v(inp)
  let kick_1 = (plate[3990] - plate[3180]) / lsb
  let kick_2 = (plate[5990] - plate[5180]) / lsb
  let kick_3 = (plate[7990] - plate[7180]) / lsb
  let kick_4 = (plate[9990] - plate[9180]) / lsb
  let cycle_1 = (plate[4390] - plate[3180]) / lsb
  let cycle_2 = (plate[6390] - plate[5180]) / lsb
  let cycle_3 = (plate[8390] - plate[7180]) / lsb
  let cycle_4 = (plate[10390] - plate[9180]) / lsb
  let peak_1 = vecmax(abs(plate[3180,3990] - plate[3180])) / lsb
  let peak_2 = vecmax(abs(plate[5180,5990] - plate[5180])) / lsb
  let peak_3 = vecmax(abs(plate[7180,7990] - plate[7180])) / lsb
  let peak_4 = vecmax(abs(plate[9180,9990] - plate[9180])) / lsb
  let kick = max(max(abs(kick_1), abs(kick_2)), max(abs(kick_3), abs(kick_4)))
  let cycle = max(max(abs(cycle_1), abs(cycle_2)), max(abs(cycle_3), abs(cycle_4)))
  let peak = max(max(peak_1, peak_2), max(peak_3, peak_4))
  let kick_lsb_{$instance} = kick
  let cycle_kick_lsb_{$instance} = cycle
  let kick_peak_lsb_{$instance} = peak

  * en with clk low, from 1 ns before each edge to 49 ns after it
  let en_fall_lsb_{$instance} = (plate[12000] - plate[10980]) / lsb
  let en_rise_lsb_{$instance} = (plate[14000] - plate[12980]) / lsb
  print kick_lsb_{$instance} cycle_kick_lsb_{$instance} kick_peak_lsb_{$instance}
  print en_fall_lsb_{$instance} en_rise_lsb_{$instance}
  set kick_v = "$&kick"
  set cycle_v = "$&cycle"
  set peak_v = "$&peak"
  let en_step = max(abs(en_fall_lsb_{$instance}), abs(en_rise_lsb_{$instance}))
  set en_v = "$&en_step"
  destroy all
  let kick_lsb = max(kick_lsb, $kick_v)
  let cycle_kick_lsb = max(cycle_kick_lsb, $cycle_v)
  let kick_peak_lsb = max(kick_peak_lsb, $peak_v)
  let en_step_lsb = max(en_step_lsb, $en_v)
end
print kick_lsb cycle_kick_lsb kick_peak_lsb en_step_lsb
.endc
.end
