* an unlabelled net on topn
.subckt cdac vinp vinn sample ctlp[4] ctlp[3] ctlp[2] ctlp[1] ctlp[0] ctln[4] ctln[3] ctln[2] ctln[1] ctln[0] topp topn vrefp vrefn vdd vss
x0 topp p16a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
x1 topp p16b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
x2 topp p8a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
x3 topp p8b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
x4 topp p4a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
x5 topp p4b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
x6 topp p2a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
x7 topp p2b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
x8 topp p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
x9 topp vrefn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
x10 topn n16a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
x11 topn n16b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
x12 topn n8a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
x13 topn n8b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
x14 topn n4a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
x15 topn n4b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
x16 topn n2a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
x17 topn n2b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
x18 topn n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
x19 topn vrefn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
c0 topp vss 20f
c1 topn vss 20f
c2 topn a_1200_n340# 0.35f
c3 p4a a_1200_n340# 2f
.ends cdac
