* another cell
.subckt pair_cc da db ga gb s vss
.ends
