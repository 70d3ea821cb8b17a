.subckt comparator inp inn clkc outp outn ibias vdd vss
xcore inp inn clkc outn outp ibias vdd vss comparator_core
.ends
