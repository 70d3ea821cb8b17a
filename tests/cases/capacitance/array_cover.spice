* compact array, 50 fF units, 1.6715 fF of metal4 cover a unit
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
C0 topp p16a 13.3720f
C1 topp p16b 13.3720f
C2 topp p8a 6.6860f
C3 topp p8b 6.6860f
C4 topp p4a 3.3430f
C5 topp p4b 3.3430f
C6 topp p2a 1.6715f
C7 topp p2b 1.6715f
C8 topp p1 1.6715f
C9 topp pterm 1.6715f
C10 topn n16a 13.3720f
C11 topn n16b 13.3720f
C12 topn n8a 6.6860f
C13 topn n8b 6.6860f
C14 topn n4a 3.3430f
C15 topn n4b 3.3430f
C16 topn n2a 1.6715f
C17 topn n2b 1.6715f
C18 topn n1 1.6715f
C19 topn nterm 1.6715f
C20 topp vss 20f
C21 topn vss 20f
.ends cap_array
