* a bench with an unknown subcircuit
vsupply vdd 0 {vdd}
xload vdd 0 no_such_cell
.control
op
let current_ma = -1e3*i(vsupply)
print current_ma
.endc
.end
