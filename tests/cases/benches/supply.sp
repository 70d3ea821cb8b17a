* a bench that prints its supply current
vsupply vdd 0 {vdd}
rload vdd 0 1k
.control
op
let current_ma = -1e3*i(vsupply)
print current_ma
.endc
.end
