* a garbled capacitance
.subckt cap_array topp p1 vss
X0 topp p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
C0 topp vss 4.1e-1x5
.ends cap_array
