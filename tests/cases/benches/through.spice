.subckt comparator inp inn clkc outp outn ibias vdd vss
xcore inp inn clkc outp outn ibias vdd vss comparator_core
.ends
