* a bench that prints nothing
vsupply vdd 0 {vdd}
rload vdd 0 1k
.control
op
let current = -i(vsupply)
.endc
.end
