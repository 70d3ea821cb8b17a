* ring with a device
.subckt guard_ring vss
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
