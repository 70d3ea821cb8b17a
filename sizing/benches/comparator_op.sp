* comparator operating point, headroom and gain
vdd vdd 0 {vdd}
ib ibias 0 10u
vcm cm 0 0.9
vd d 0 dc 0 ac 1
ep inp cm d 0 0.5
en inn cm d 0 -0.5
vc clkc 0 {vdd}
cp outp 0 10f
cn outn 0 10f
xdut inp inn clkc outp outn ibias vdd 0 comparator

* first buffer inverter alone, input tied to output, settles at its threshold
xthresholdp vm vm vdd vdd sky130_fd_pr__pfet_01v8 w=@BUFFER_WP@ l=0.15
xthresholdn vm vm 0 0 sky130_fd_pr__nfet_01v8 w=@BUFFER_WN@ l=0.15

.control
set num_threads=1
op
let tail_margin = v(xdut.s) - @m.xdut.xtail1.msky130_fd_pr__nfet_01v8[vdsat]
let pair_a_margin = v(xdut.da) - v(xdut.s) - @m.xdut.xpair.xa1.msky130_fd_pr__nfet_01v8[vdsat]
let pair_b_margin = v(xdut.db) - v(xdut.s) - @m.xdut.xpair.xb1.msky130_fd_pr__nfet_01v8[vdsat]
let mirror_margin = v(vdd) - v(xdut.nb) - abs(@m.xdut.xmirror.xb1.msky130_fd_pr__pfet_01v8[vdsat])
let overdrive_a = v(xdut.lt) - v(xdut.da) - abs(@m.xdut.xlatcha1.msky130_fd_pr__@LATCH_MODEL@[vth])
let overdrive_b = v(xdut.lt) - v(xdut.db) - abs(@m.xdut.xlatchb1.msky130_fd_pr__@LATCH_MODEL@[vth])
let pair_vdsat = @m.xdut.xpair.xa1.msky130_fd_pr__nfet_01v8[vdsat]
let output_level = v(xdut.da)
let tail_node = v(xdut.s)
let threshold = v(vm)
print tail_margin pair_a_margin pair_b_margin mirror_margin overdrive_a overdrive_b
print pair_vdsat output_level tail_node threshold

* gain from two operating points at +-1 mV
alter vd dc = 1m
op
let up = v(xdut.db) - v(xdut.da)
alter vd dc = -1m
op
let gain = (op2.up - v(xdut.db) + v(xdut.da)) / 2m
print gain

* small-signal gain and bandwidth with the latch in reset, as in the
* settling window
alter vd dc = 0
alter vc dc = 0
ac dec 40 1e6 1e11
let response = abs(v(xdut.db) - v(xdut.da))
meas ac gain_ac find response at=1e6
let corner = gain_ac / sqrt(2)
meas ac bandwidth when response=$&corner fall=1
* each input swings by half the differential source
let input = -imag(ep#branch)/(pi*real(frequency))
meas ac input_cap find input at=1e6
.endc
.end
