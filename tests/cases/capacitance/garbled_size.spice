* a garbled MIM width
.subckt cap_array topp p1 vss
X0 topp p1 sky130_fd_pr__cap_mim_m3_1 w=4.8.5 l=4.85
.ends cap_array
