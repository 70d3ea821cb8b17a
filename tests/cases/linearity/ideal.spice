* binary weights, 50 fF units, equal parasitics on both sides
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
x20 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=36
x21 topp track_p vinp vss sky130_fd_pr__nfet_01v8_lvt w=3.65 l=0.15
x22 topn track_n vinn vss sky130_fd_pr__nfet_01v8_lvt w=3.65 l=0.15
x23 p16a p16a_on vrefn vss sky130_fd_pr__nfet_01v8 w=4.7 l=0.15
x24 n16a n16a_on vrefn vss sky130_fd_pr__nfet_01v8 w=4.7 l=0.15
c0 topp vss 20f
c1 topn vss 20f
c2 topp topn 1.5f
c3 topp untied_substrate 2f
c4 topn untied_substrate 2f
c5 topp hold_p 0.4f
c6 topn hold_n 0.4f
c7 p16a vss 12f
c8 n16a untied_substrate 12f
r0 untied_substrate 0 1m
.ends cdac
