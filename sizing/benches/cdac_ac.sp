* capacitance of each top plate in hold, driven differentially
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* sizing/top_plate.tcl writes hand.spice and a copy of the extracted cdac into the run folder
.include hand.spice
.include cdac.spice

xcdac vinp vinn 0 0 0 0 0 0 0 0 0 0 0 topp topn vrefp 0 vdd 0 cdac
vdd vdd 0 {hand_vdd}
vrefp vrefp 0 {hand_vrefp}
vinp vinp 0 {hand_vcm}
vinn vinn 0 {hand_vcm}
vtopp topp 0 dc {hand_vcm} ac 1
vtopn topn 0 dc {hand_vcm} ac 1 180

.control
set num_threads=1
ac lin 1 1e6 1e6
let ctop_p = -imag(i(vtopp))/(2*pi*1e6)
let ctop_n = imag(i(vtopn))/(2*pi*1e6)
print ctop_p ctop_n
.endc
.end
