* a MIM without its length
.subckt cap_array topp p1 vss
X0 topp p1 sky130_fd_pr__cap_mim_m3_1 w=4.85
.ends cap_array
