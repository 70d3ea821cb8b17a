* binary weights of 50 fF units, wiring on a few groups
.subckt cdac ctlp[4] ctln[4] topp topn vrefp vrefn vdd vss
x0 topp__a1 p16a__b1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
x1 topp__a2 p16b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
x2 topp p8a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
x3 topp p8b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
x4 topp p4a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
x5 topp p4b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
x6 topp p2a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x7 topp p2b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x8 topp p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x9 topp vrefn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x10 topn n16a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
x11 topn n16b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
x12 topn n8a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
x13 topn n8b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
x14 topn n4a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
x15 topn n4b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
x16 topn n2a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x17 topn n2b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x18 topn n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x19 topn__a3 vrefn__b2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x20 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=36
x21 p16a p16a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
c0 topp__a1 p16a__b1 1.5f
c1 p16a topp 0.5f
c2 vrefn__b2 topn 3f
c3 topp vss 20f
c4 topn vss 20f
c5 topp n16a 0.7f
c6 p16a vss 12f
r0 topp__a1 topp__a2 4.2
.ends cdac
