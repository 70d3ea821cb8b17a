* comparator kickback on floating plates, six comparisons, and energy
vdd vdd 0 {vdd}
ib ibias 0 10u
vsp sp 0 0.90025
vsn sn 0 0.89975
vsample sample 0 pwl(0 1 1.9n 1 1.95n 0)
ssp sp inp sample 0 sampler
ssn sn inn sample 0 sampler
.model sampler sw vt=0.5 vh=0.1 ron=100 roff=1e12
cplatep inp 0 @PLATE@
cplaten inn 0 @PLATE@
vc clkc 0 pulse(0 {vdd} 2.5n 50p 50p 1n 1.8n 6)
cp outp 0 10f
cn outn 0 10f
xdut inp inn clkc outp outn ibias vdd 0 comparator

.control
set num_threads=1
tran 5p 13.5n
meas tran held_p find v(inp) at=2.2n
meas tran held_n find v(inn) at=2.2n
meas tran low_p min v(inp) from=2.2n to=13.5n
meas tran high_p max v(inp) from=2.2n to=13.5n
meas tran low_n min v(inn) from=2.2n to=13.5n
meas tran high_n max v(inn) from=2.2n to=13.5n
let kick_p = max(abs(low_p - held_p), abs(high_p - held_p))
let kick_n = max(abs(low_n - held_n), abs(high_n - held_n))
let lowest = min(v(xdut.da), v(xdut.db)) - v(xdut.s)
meas tran reset_room min lowest from=2.2n to=13.5n
let loser = min(v(xdut.la), v(xdut.lb))
meas tran common_rise max loser from=2.2n to=13.5n
let power = -v(vdd) * i(vdd)
meas tran energy integ power from=2.5n to=13.3n
print kick_p kick_n
.endc
.end
