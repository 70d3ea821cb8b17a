* a device that is not from the kit
.subckt cap_array topp p1 vss
X0 topp p1 unit_cap w=4.85 l=4.85
.ends cap_array
