* 16 C0 settling of the extracted cdac at ss, 1.62 V, 125 C, cap high
.param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.temp 125
* sizing/top_plate.tcl writes hand.spice and a copy of the extracted cdac,
* resistors kept, into the run folder
.include hand.spice
.include cdac_rc.spice

xcdac vinp vinn sample control 0 0 0 0 0 0 0 0 0 topp topn vrefp 0 vdd 0 cdac
vdd vdd 0 1.62
vrefp vrefp 0 {hand_vrefp}
vinp vinp 0 {hand_vcm}
vinn vinn 0 {hand_vcm}
vsample sample 0 pwl(0 1.62 0.3n 1.62 0.35n 0)
vcontrol control 0 pwl(0 0 1n 0 1.05n 1.62)

.control
set num_threads=1
tran 20p 3.6n
meas tran before_p find v(topp) at=0.95n
meas tran before_n find v(topn) at=0.95n
meas tran window_p find v(topp) at=1.775n
meas tran window_n find v(topn) at=1.775n
meas tran end_p find v(topp) at=3.5n
meas tran end_n find v(topn) at=3.5n
let settling_step = (end_p - end_n) - (before_p - before_n)
let settling_error = (window_p - window_n) - (end_p - end_n)
print settling_step settling_error
.endc
.end
