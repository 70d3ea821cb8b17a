* ring on another net
.subckt guard_ring vdd
.ends
