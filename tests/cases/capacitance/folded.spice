* the compact array as resistance extraction writes it
.SUBCKT CAP_ARRAY TOPP TOPN
+ P16A P16B P8A P8B P4A P4B P2A P2B P1 PTERM
+ N16A N16B N8A N8B N4A N4B N2A N2B N1 NTERM VSS
X0 topp__label0xt1 p16a__label2xt0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=3
X1 topp__label0xt2 p16a__label2xt4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=5
X2 TOPP P16B SKY130_FD_PR__CAP_MIM_M3_1 W=4.85 L=4.85 M=4 MULT=4
X3 topp p16b__label3xt1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4 mult=4
X4 topp p8a sky130_fd_pr__cap_mim_m3_1
+ w=4.85
* a comment inside a continued line
+ l=4.85 m=4
X5 topp p8b sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85 m=4
X6 topp p4a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
X7 topp p4a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
X8 topp p4b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
X9 topp p2a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
X10 topp p2b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
X11 topp__label0xt9 p1__label8xt0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
X12 topp pterm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
X13 topn n16a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
X14 topn n16b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
X15 topn n8a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
X16 topn n8b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=4
X17 topn n4a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
X18 topn n4b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=2
X19 topn n2a sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
X20 topn n2b sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
X21 topn n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
X22 topn nterm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
X23 vss__label20xt0 vss__label20xt1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 mult=20
X24 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=16
X25 vss__t1 vss__t2 vss vss sky130_fd_pr__nfet_01v8 ad=1.1235 pd=5.77 as=1.1235 ps=5.77 w=5.35 l=0.35
Cw0 topp__label0xt1 p16a__label2xt0 1.5f
Cw1 p16a__label2xt4 topp 2.5e-15
Cw2 topp__label0xt9 p1__label8xt0 0.0009p
Cw3 topn n16a__label10xt2 6fF
Cw4 topn n16b 0.006P
Cw5 topn__label1xt0 n8a 3e-15
Cw6 n8b topn 0.000003n
Cw7 topp__label0xt1 vss 12f
Cw8 topp__label0xt2 vss__label20xt0 8e-15
Cw9 topn vss 21E-15
Cw10 topp__label0xt1 topn__label1xt0 1.5F
Cw11 topp n16a__label10xt2 300e-18
Cw12 topn p8b .2f
Cw13 p16a__label2xt4 vss 12f
Cw14 topp__label0xt1 topp__label0xt2 5f
Rw0 topp topp__label0xt1 4.5
Rw1 topp__label0xt1 topp__label0xt2 1.2k
Rw2 p16a__label2xt0 p16a__label2xt4 0.05meg
Rw3 topn topn__label1xt0 4.51593
.ENDS CAP_ARRAY
.end
