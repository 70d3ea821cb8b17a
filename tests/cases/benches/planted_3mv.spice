.subckt comparator inp inn clkc outp outn ibias vdd vss
vplanted inp planted 3m
xcore planted inn clkc outp outn ibias vdd vss comparator_core
.ends
