* a bench that prints a garbled figure
vsupply vdd 0 {vdd}
rload vdd 0 1k
.control
op
echo "current_ma = 1.8.0"
.endc
.end
