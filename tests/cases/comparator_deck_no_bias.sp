* a deck whose comparator has no bias current
Vdd vdd 0 {vdd}
Xdut inp inn outp outn clk en ibias vdd 0 comparator
.end
