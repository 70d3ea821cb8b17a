* another cell
.subckt pair_cc da db ga gb s vss
C0 da vss 20f
.ends pair_cc
