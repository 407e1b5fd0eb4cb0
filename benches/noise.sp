* noise: input-referred noise of the fine comparator at its trip point
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vclk clk 0 0
Ibias vdd ibias 1.6u

* inputs about the fine common mode, vid = v(inp) - v(inn)
Vcm cm 0 {vref/2}
Vid id 0 0 ac 1
Einp inp cm id 0 0.5
Einn inn cm id 0 -0.5
Xdut inp inn outp outn clk en ibias vdd 0 comparator

* the band runs from fs/4096, the converter's FFT record, to 1 GHz
.csparam start_hz = {fs/4096}

.control
set num_threads=1
set start = $&start_hz

* trip point of the preamp
* The preamp's outputs are labelled in the layout's top cell, so the probe also reaches them
* under a layout fault. The search spans +-150 mV, since an input device at half width moves
* the trip point by up to 138 mV.
dc Vid -150m 150m 0.1m
meas dc trip_v when v(xdut.preamp_p)=v(xdut.preamp_n)
let trip_mv = trip_v * 1000
print trip_mv

alter @vid[dc] = trip_v
noise v(xdut.preamp_p, xdut.preamp_n) Vid dec 50 $start 1e9
setplot noise1
let at_1mhz = floor(50 * log10(1e6 / $start) + 0.5)
let at_300mhz = floor(50 * log10(3e8 / $start) + 0.5)
let density_1mhz_nv = inoise_spectrum[at_1mhz] * 1e9
let density_300mhz_nv = inoise_spectrum[at_300mhz] * 1e9
print density_1mhz_nv density_300mhz_nv
setplot noise2
let vn_rms_mv = inoise_total * 1000
print vn_rms_mv
.endc
.end
