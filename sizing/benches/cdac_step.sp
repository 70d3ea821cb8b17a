* step of both top plates when ctlp[4] moves the 16 C0 halves
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* sizing/top_plate.tcl writes hand.spice and a copy of the extracted cdac into the run folder
.include hand.spice
.include cdac.spice

xcdac vinp vinn sample control 0 0 0 0 0 0 0 0 0 topp topn vrefp 0 vdd 0 cdac
vdd vdd 0 {hand_vdd}
vrefp vrefp 0 {hand_vrefp}
vinp vinp 0 {hand_vcm}
vinn vinn 0 {hand_vcm}
vsample sample 0 pulse({hand_vdd} 0 8n 50p 50p 1u 2u)
vcontrol control 0 pulse(0 {hand_vdd} 12n 50p 50p 1u 2u)

.control
set num_threads=1
tran 5p 20n
meas tran before_p find v(topp) at=11.9n
meas tran before_n find v(topn) at=11.9n
meas tran after_p find v(topp) at=19.9n
meas tran after_n find v(topn) at=19.9n
let step = (after_p - after_n) - (before_p - before_n)
print step
.endc
.end
