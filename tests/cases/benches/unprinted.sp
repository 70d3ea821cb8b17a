* a bench whose figure is never printed
vsupply vdd 0 {vdd}
rload vdd 0 1k
.control
op
let current_ma = -1e3*i(vsupply)
if current_ma gt 1e3
  print current_ma
end
.endc
.end
