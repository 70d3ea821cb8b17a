* input capacitance of the comparator in reset, driven differentially
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* sizing/top_plate.tcl writes hand.spice and a copy of the extracted comparator into the run folder
.include hand.spice
.include comparator.spice

xcomparator inp inn 0 outp outn ibias vdd 0 comparator
vdd vdd 0 {hand_vdd}
isink ibias 0 10u
vinp inp 0 dc {hand_vcm} ac 1
vinn inn 0 dc {hand_vcm} ac 1 180

.control
set num_threads=1
ac lin 1 1e6 1e6
let cin_p = -imag(i(vinp))/(2*pi*1e6)
let cin_n = imag(i(vinn))/(2*pi*1e6)
print cin_p cin_n
.endc
.end
