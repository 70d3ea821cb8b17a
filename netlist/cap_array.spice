* unit-capacitor array, both sides common-centroid, dummy ring on vss
* w and l of every unit are written by sizing/size.tcl

.subckt cap_array topp topn p16a p16b p8a p8b p4a p4b p2a p2b p1 pterm n16a n16b n8a n8b n4a n4b n2a n2b n1 nterm vss
xp16a1 topp p16a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp16a2 topp p16a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp16a3 topp p16a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp16a4 topp p16a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp16a5 topp p16a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp16a6 topp p16a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp16a7 topp p16a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp16a8 topp p16a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp16b1 topp p16b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp16b2 topp p16b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp16b3 topp p16b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp16b4 topp p16b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp16b5 topp p16b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp16b6 topp p16b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp16b7 topp p16b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp16b8 topp p16b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp8a1 topp p8a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp8a2 topp p8a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp8a3 topp p8a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp8a4 topp p8a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp8b1 topp p8b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp8b2 topp p8b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp8b3 topp p8b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp8b4 topp p8b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp4a1 topp p4a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp4a2 topp p4a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp4b1 topp p4b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp4b2 topp p4b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp2a1 topp p2a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp2b1 topp p2b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xp11 topp p1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xpterm1 topp pterm sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn16a1 topn n16a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn16a2 topn n16a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn16a3 topn n16a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn16a4 topn n16a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn16a5 topn n16a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn16a6 topn n16a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn16a7 topn n16a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn16a8 topn n16a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn16b1 topn n16b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn16b2 topn n16b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn16b3 topn n16b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn16b4 topn n16b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn16b5 topn n16b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn16b6 topn n16b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn16b7 topn n16b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn16b8 topn n16b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn8a1 topn n8a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn8a2 topn n8a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn8a3 topn n8a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn8a4 topn n8a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn8b1 topn n8b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn8b2 topn n8b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn8b3 topn n8b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn8b4 topn n8b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn4a1 topn n4a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn4a2 topn n4a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn4b1 topn n4b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn4b2 topn n4b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn2a1 topn n2a sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn2b1 topn n2b sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xn11 topn n1 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xnterm1 topn nterm sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* dummy ring, both plates on vss
xd1 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd2 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd3 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd4 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd5 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd6 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd7 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd8 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd9 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd10 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd11 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd12 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd13 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd14 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd15 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd16 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd17 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd18 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd19 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd20 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd21 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd22 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd23 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd24 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd25 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd26 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd27 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd28 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd29 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd30 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd31 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd32 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd33 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd34 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd35 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xd36 vss vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
.ends
