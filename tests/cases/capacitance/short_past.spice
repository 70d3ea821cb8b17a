* substrate short of 1.001 ohm, past the short limit
.subckt cap_array topp p1 vss
X0 topp p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
C0 topp untied_substrate 2f
C1 topp 0 1f
C2 p1 untied_substrate 3f
C3 untied_substrate vss 5f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1.001
.ends cap_array
