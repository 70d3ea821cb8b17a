* a continuation with nothing to continue
+ topp p1 vss
.subckt cap_array topp p1 vss
.ends cap_array
