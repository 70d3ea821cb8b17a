* a negative capacitance
.subckt cap_array topp p1 vss
C0 topp vss -20f
.ends cap_array
