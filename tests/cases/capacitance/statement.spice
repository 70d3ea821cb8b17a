* an option inside the cell
.subckt cap_array topp p1 vss
.option scale=1e-6
X0 topp p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends cap_array
