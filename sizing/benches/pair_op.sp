* input device operating point
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
* sizing/compare.tcl writes hand.spice and a copy of pair_cc.spice into the run folder
.include hand.spice
.include pair_cc.spice

xpair da db ga gb s 0 pair_cc
vda da 0 {hand_drain}
vdb db 0 {hand_drain}
vga ga 0 dc 0.9 ac 1
vgb gb 0 0
vs s 0 dc {hand_source} ac 0
.csparam hand_id = {hand_id}

.control
set num_threads=1

* results are kept in the const plot. destroy all after every analysis keeps
* the next one named op1 (ac1, ac2), which is how they are read back.
setplot const

* gate bias for the hand current, newton on log(id)
let gate = 0.9
let step = 0
while step < 8
  alter vga dc = gate
  op
  let drain = -i(vda)
  ac lin 1 1e6 1e6
  let slope = real(-i(vda))
  setplot const
  let current = op1.drain
  let gm = ac1.slope
  destroy all
  let gate = gate + ln(hand_id/current)*current/gm
  let step = step + 1
end

* device a: gm with the gate driven, cgs with the source driven
alter vga dc = gate
op
let drain = -i(vda)
let finger_current = @m.xpair.xa1.msky130_fd_pr__nfet_01v8[id]
let finger_vdsat = @m.xpair.xa1.msky130_fd_pr__nfet_01v8[vdsat]
let finger_cgs = @m.xpair.xa1.msky130_fd_pr__nfet_01v8[cgs]
ac lin 1 1e6 1e6
let slope = real(-i(vda))
alter vga acmag = 0
alter vs acmag = 1
ac lin 1 1e6 1e6
let charge = imag(i(vga))/(2*pi*1e6)

setplot const
let current = op1.drain
let gm = ac1.slope
let vdsat = op1.finger_vdsat
let cgs = ac2.charge
let fingers = op1.drain/op1.finger_current
let cgs_intrinsic = -op1.finger_cgs*fingers
print gate current gm vdsat cgs cgs_intrinsic fingers
.endc
.end
