* an inductor
.subckt cap_array topp p1 vss
X0 topp p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
L0 topp vss 1n
.ends cap_array
