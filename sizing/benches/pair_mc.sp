* input pair offset, monte carlo
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
* sizing/compare.tcl writes hand.spice and a copy of pair_cc.spice into the run folder
.include hand.spice
.include pair_cc.spice

xpair da db ga gb s 0 pair_cc
vda da 0 {hand_drain}
vdb db 0 {hand_drain}
itail s 0 {2*hand_id}
vcm cm 0 0.9
vin in 0 0
ea ga cm in 0 0.5
eb gb cm in 0 -0.5
.csparam hand_gm = {hand_gm}

.control
set num_threads=1

* results are kept in the const plot. destroy all after every analysis keeps
* the next one named op1 (ac1, ac2), which is how they are read back.
set seed = 7
setplot const
let samples = 400
let offset = vector(samples)
let finger = vector(samples)
let residual = 0
let repeat = 1

* reset evaluates the netlist again, so every agauss is drawn anew from the
* seeded generator. the pass after the last sample reseeds and must give
* sample 0 again.
let sample = 0
while sample <= samples
  if sample = 0
    setseed $seed
  end
  if sample = samples
    setseed $seed
  end
  reset

  * balance at zero input, a step by the hand gm, then the secant root
  op
  let balance = i(vdb) - i(vda)
  let shift = @m.xpair.xa1.msky130_fd_pr__nfet_01v8[delvto]
  setplot const
  let first = op1.balance
  let draw = op1.shift
  destroy all
  let step = -first/hand_gm
  alter vin dc = step
  op
  let balance = i(vdb) - i(vda)
  setplot const
  let second = op1.balance
  destroy all
  let root = step*first/(first - second)

  * the balance left at the root, as input voltage
  alter vin dc = root
  op
  let balance = i(vdb) - i(vda)
  setplot const
  let third = op1.balance
  destroy all
  let residual = max(residual, abs(third*step/(second - first)))

  if sample < samples
    let offset[sample] = root
    let finger[sample] = draw
  else
    let repeat = root - offset[0]
  end
  let sample = sample + 1
end

let mean = mean(offset)
let sigma = sqrt(mean((offset - mean)^2)*samples/(samples - 1))
let finger_sigma = sqrt(mean((finger - mean(finger))^2)*samples/(samples - 1))
print samples mean sigma finger_sigma residual repeat
.endc
.end
