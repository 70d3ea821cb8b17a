* m and mult disagree
.subckt cap_array topp p1 vss
X0 topp p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2 mult=4
.ends cap_array
