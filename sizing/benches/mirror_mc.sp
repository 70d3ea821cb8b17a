* bias mirror current ratio, monte carlo
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.temp 27
* sizing/compare.tcl writes hand.spice and a copy of mirror_p.spice into the run folder
.include hand.spice
.include mirror_p.spice

xmirror ibias out vdd mirror_p
vdd vdd 0 1.8
iref ibias 0 {mirror_current}
vout out load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w={mirror_load_w} l={mirror_load_l}
.csparam mirror_current = {mirror_current}
.csparam mirror_ratio = {mirror_ratio}

.control
set num_threads=1

* results are kept in the const plot, and destroy all after every operating
* point keeps the next one named op1
set seed = 11
setplot const
let samples = 200
let ratio = vector(samples)
let repeat = 1

* reset draws every agauss anew from the seeded generator. The pass after
* the last sample reseeds and must give sample 0 again.
let sample = 0
while sample <= samples
  if sample = 0
    setseed $seed
  end
  if sample = samples
    setseed $seed
  end
  reset
  op
  let current = i(vout)
  setplot const
  let drawn = op1.current/(mirror_ratio*mirror_current)
  destroy all
  if sample < samples
    let ratio[sample] = drawn
  else
    let repeat = drawn - ratio[0]
  end
  let sample = sample + 1
end

let mean = mean(ratio)
let sigma = sqrt(mean((ratio - mean)^2)*samples/(samples - 1))/mean
print samples mean sigma repeat
.endc
.end
