* ring cut short
.subckt guard_ring vss
