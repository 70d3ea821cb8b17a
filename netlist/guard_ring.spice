* p+ substrate guard ring

.subckt guard_ring vss
.ends
