* extracted ring

.subckt guard_ring vss
.ends
