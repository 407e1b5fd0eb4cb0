* a deck whose bias current is garbled
Vdd vdd 0 {vdd}
Ibias vdd ibias 1.7uA
Xdut inp inn outp outn clk en ibias vdd 0 comparator
.end
