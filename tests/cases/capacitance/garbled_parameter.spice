* a garbled transistor parameter
.subckt cap_array topp p1 vss
X0 vss topp vss vss sky130_fd_pr__nfet_01v8 w=5.3x5 l=0.35
.ends cap_array
