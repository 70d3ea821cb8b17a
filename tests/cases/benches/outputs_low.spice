.subckt comparator inp inn clkc outp outn ibias vdd vss
xcore inp inn clkc corep coren ibias vdd vss comparator_core
vlowp outp vss 0
vlown outn vss 0
.ends
