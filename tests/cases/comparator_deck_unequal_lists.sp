* a deck whose lists of names and currents differ in length
Vdd vdd 0 {vdd}
Ibias vdd ibias 1.7u
Xdut inp inn outp outn clk en ibias vdd 0 comparator
.control
set names = ( fine coarse )
set currents = ( 1.7u )
.endc
.end
