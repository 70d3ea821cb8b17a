* a p unit on an n group
.subckt cap_array topp topn p16a p16b p8a p8b p4a p4b p2a p2b p1 pterm n16a n16b n8a n8b n4a n4b n2a n2b n1 nterm vss
X0 topp p16a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
X1 topp p16b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
X2 topp p8a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
X3 topp p8b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
X4 topp p4a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
X5 topp p4b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
X6 topp p2a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
X7 topp p2b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
X8 topp p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
X9 topp pterm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
X10 topn n16a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
X11 topn n16b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
X12 topn n8a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
X13 topn n8b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
X14 topn n4a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
X15 topn n4b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
X16 topn n2a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
X17 topn n2b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
X18 topn n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
X19 topn nterm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
X20 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=36
X21 topp n4a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
C0 topp p16a 4f
C1 topp p1 0.9f
C2 topn n16a 6f
C3 topn n16b 6f
C4 topn n8a 3f
C5 topn n8b 3f
C6 topp vss 20f
C7 topn vss 21f
C8 topp topn 1.5f
C9 topp n16a 0.3f
C10 topn p8b 0.2f
C11 p16a vss 12f
.ends cap_array
