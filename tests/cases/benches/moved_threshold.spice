.subckt comparator inp inn clkc outp outn ibias vdd vss
* 0.8 mV more once the search's two 2.73 ns cycles are over, past the ramp's
* 0.5 mV plus the 0.2 mV that the search may leave
vplanted inp planted pwl(0 0 5.56n 0 5.58n 0.8m)
xcore planted inn clkc outp outn ibias vdd vss comparator_core
.ends
