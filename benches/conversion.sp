* sar back end conversion, carry-code frames after far-end frames

.param vrefp=0.641 vrefn=0 common=0.9 lsb={1.2/64}
.param hold=0.15n logic=0.24n window=0.75n time_limit=2n


vsupply vdd 0 {vdd}
vreferencep vrefp 0 {vrefp}
vreferencen vrefn 0 {vrefn}
vcommon common 0 {common}
isink ibias 0 10u

* codes 63 15 63 16 63 31 0 0 32 0 47 0 48, then the mid-scale threshold,
* each at the centre of its code and stepped as its frame's sampling starts
* frames begin: the input of each frame, from tclsh benches/loop.tcl
vdifferential differential 0 pwl(
+ 0 {31.5*lsb} 20n {31.5*lsb} 20.1n {-16.5*lsb}
+ 40n {-16.5*lsb} 40.1n {31.5*lsb} 60n {31.5*lsb} 60.1n {-15.5*lsb}
+ 80n {-15.5*lsb} 80.1n {31.5*lsb} 100n {31.5*lsb} 100.1n {-0.5*lsb}
+ 120n {-0.5*lsb} 120.1n {-31.5*lsb} 160n {-31.5*lsb} 160.1n {0.5*lsb}
+ 180n {0.5*lsb} 180.1n {-31.5*lsb} 200n {-31.5*lsb} 200.1n {15.5*lsb}
+ 220n {15.5*lsb} 220.1n {-31.5*lsb} 240n {-31.5*lsb} 240.1n {16.5*lsb}
+ 260n {16.5*lsb} 260.1n 0)
* frames end
einp vinp common differential 0 0.5
einn vinn common differential 0 -0.5

vsample sample 0 pulse({vdd} 0 8n 20p 20p 11.98n 20n)
xsar sample outp outn clkc ctlp4 ctlp3 ctlp2 ctlp1 ctlp0 ctln4 ctln3 ctln2 ctln1 ctln0
+ bit5 bit4 bit3 bit2 bit1 bit0 done1 done2 done3 done4 done5 done6 vdd 0 sar_logic
+ hold={hold} logic={logic} window={window} time_limit={time_limit}
xblock vinp vinn sample clkc ctlp4 ctlp3 ctlp2 ctlp1 ctlp0 ctln4 ctln3 ctln2 ctln1 ctln0
+ outp outn vrefp vrefn ibias vdd 0 sar_backend
cloadp outp 0 10f
cloadn outn 0 10f

* timing of the sequencer and the lsb, read back in the control script
vhold hold_value 0 {hold}
vlogic logic_value 0 {logic}
vwindow window_value 0 {window}
vlimit limit_value 0 {time_limit}
vlsb lsb_value 0 {lsb}

.control
set num_threads=1

* made before the analysis, in the const plot
let frame = 20n
let sampling = 8n
* frames begin: codes, carry frames and gain frames, from tclsh benches/loop.tcl
let frames = 14
let stop = 280n
let codes = vector(frames)
let codes[0] = 63
let codes[1] = 15
let codes[2] = 63
let codes[3] = 16
let codes[4] = 63
let codes[5] = 31
let codes[6] = 0
let codes[7] = 0
let codes[8] = 32
let codes[9] = 0
let codes[10] = 47
let codes[11] = 0
let codes[12] = 48
let codes[13] = -1
let carry = vector(frames)*0
let carry[1] = 1
let carry[3] = 1
let carry[5] = 1
let carry[8] = 1
let carry[10] = 1
let carry[12] = 1
let gain_high = 0
let gain_low = 7
* frames end
let edge = 10p
let early = 20p
let weights = vector(6)
let weights[0] = 32
let weights[1] = 16
let weights[2] = 8
let weights[3] = 4
let weights[4] = 2
let weights[5] = 1
let converted = vector(frames)
let decided = vector(6*frames)
let taken = vector(6*frames)
let residue = vector(6*frames)
let cycles = vector(5*frames)
let carry_errors = 0
let carry_margin_mv = 1e3
let conv_ns = 0
let slowest_ns = 0
let stalled_ns = 0
let sampled_gain = 0
let dac_step = 0
let gain_error_pct = 1e3
let energy_pj = 0
let energy_vdd_pj = 0
let energy_vrefp_pj = 0
let energy_vrefn_pj = 0

tran 10p $&stop 0 20p

let half = v(vdd)[0]/2
let ref_p = v(vrefp)[0]
let ref_n = v(vrefn)[0]
let hold_s = v(hold_value)[0]
let logic_s = v(logic_value)[0]
let window_s = v(window_value)[0]
let limit_s = v(limit_value)[0]
let lsb_v = v(lsb_value)[0]

* per frame: the decision instants from the time each done line stays high,
* which holds for a step that never decides too, and the code at the end
let index = 0
while index lt frames
  let start = index*frame
  let falling = start + sampling + edge
  let ending = start + frame
  let step = 0
  let code = 0
  while step lt 6
    let level = ending - 1p
    if step eq 0
      meas tran high integ v(done1) from=$&falling to=$&level
      meas tran bit find v(bit5) at=$&level
    end
    if step eq 1
      meas tran high integ v(done2) from=$&falling to=$&level
      meas tran bit find v(bit4) at=$&level
    end
    if step eq 2
      meas tran high integ v(done3) from=$&falling to=$&level
      meas tran bit find v(bit3) at=$&level
    end
    if step eq 3
      meas tran high integ v(done4) from=$&falling to=$&level
      meas tran bit find v(bit2) at=$&level
    end
    if step eq 4
      meas tran high integ v(done5) from=$&falling to=$&level
      meas tran bit find v(bit1) at=$&level
    end
    if step eq 5
      meas tran high integ v(done6) from=$&falling to=$&level
      meas tran bit find v(bit0) at=$&level
    end
    let at = level - high/(2*half)
    let decided[6*index + step] = at
    let taken[6*index + step] = bit gt half
    let code = 2*code + taken[6*index + step]

    * residue on the top plates just before clkc rises for this step. The
    * first clkc rises while the sampling gates are still opening, so the
    * held difference is read as the first decision is made.
    let reading = at - early
    if step gt 0
      let reading = decided[6*index + step - 1] + logic_s + window_s - early
      let cycles[5*index + step - 1] = at - decided[6*index + step - 1]
    end
    meas tran plate_p find v(xblock.topp) at=$&reading
    meas tran plate_n find v(xblock.topn) at=$&reading
    let residue[6*index + step] = plate_p - plate_n
    let step = step + 1
  end
  let converted[index] = code
  let length_ns = 1e9*(decided[6*index + 5] - falling)
  if length_ns gt slowest_ns
    let slowest_ns = length_ns
  end

  * carry frames: wrong codes, and the least residue signed by the bit the
  * code wants, up to the first wrong decision, after which the residues
  * belong to another code
  if carry[index] gt 0
    if code ne codes[index]
      let carry_errors = carry_errors + 1
    end
    let step = 0
    let rest = codes[index]
    let right = 1
    while step lt 6
      let wanted = rest ge weights[step]
      let rest = rest - wanted*weights[step]
      if right gt 0
        let margin_mv = 1e3*residue[6*index + step]*(2*wanted - 1)
        if margin_mv lt carry_margin_mv
          let carry_margin_mv = margin_mv
        end
        if taken[6*index + step] ne wanted
          let right = 0
        end
      end
      let step = step + 1
    end
  end
  let index = index + 1
end

* a stalled frame: the hold, the time limit and the five slowest cycles
let remaining = cycles
let stalled = hold_s + limit_s
let rank = 0
while rank lt 5
  let longest = vecmax(remaining)
  let stalled = stalled + longest
  let removed = 0
  let place = 0
  while place lt length(remaining)
    if removed eq 0 and remaining[place] eq longest
      let remaining[place] = 0
      let removed = 1
    end
    let place = place + 1
  end
  let rank = rank + 1
end
let stalled_ns = 1e9*stalled
let conv_ns = slowest_ns
if stalled_ns gt conv_ns
  let conv_ns = stalled_ns
end

* gain: the 16 C0 step over the sampled gain of a code 63 frame from the
* operating point and a code 0 frame after a code 0 frame, against 16 LSB.
* Frames without such a pair leave the figure at 1000 %.
if gain_low ge 0
  let high_first = 6*gain_high
  let low_first = 6*gain_low
  let sampled_gain = (residue[high_first] - residue[low_first])/(63*lsb_v)
  let step_p = residue[high_first + 1] - residue[high_first]
  let step_n = residue[low_first + 1] - residue[low_first]
  let dac_step = (step_n - step_p)/2
  let gain_error_pct = 100*(dac_step/sampled_gain/(16*lsb_v) - 1)
end

* energy of the frames after the first from vdd, vrefp and vrefn, the input
* left out
let first = frame
let last = frames*frame
meas tran charge_vdd integ i(vsupply) from=$&first to=$&last
meas tran charge_vrefp integ i(vreferencep) from=$&first to=$&last
meas tran charge_vrefn integ i(vreferencen) from=$&first to=$&last
let energy_vdd_pj = -1e12*charge_vdd*2*half/(frames - 1)
let energy_vrefp_pj = -1e12*charge_vrefp*ref_p/(frames - 1)
let energy_vrefn_pj = -1e12*charge_vrefn*ref_n/(frames - 1)
let energy_pj = energy_vdd_pj + energy_vrefp_pj + energy_vrefn_pj

setplot const
let index = 0
while index lt frames
  let wanted = codes[index]
  let got = converted[index]
  let base = index*frame + sampling + edge
  let first_step = 6*index
  let length_ns = 1e9*(decided[first_step + 5] - base)
  echo frame $&index input $&wanted code $&got length $&length_ns ns
  let d1 = 1e9*(decided[first_step] - base)
  let d2 = 1e9*(decided[first_step + 1] - base)
  let d3 = 1e9*(decided[first_step + 2] - base)
  let d4 = 1e9*(decided[first_step + 3] - base)
  let d5 = 1e9*(decided[first_step + 4] - base)
  let d6 = 1e9*(decided[first_step + 5] - base)
  echo frame $&index decisions $&d1 $&d2 $&d3 $&d4 $&d5 $&d6 ns
  let r1 = 1e3*residue[first_step]
  let r2 = 1e3*residue[first_step + 1]
  let r3 = 1e3*residue[first_step + 2]
  let r4 = 1e3*residue[first_step + 3]
  let r5 = 1e3*residue[first_step + 4]
  let r6 = 1e3*residue[first_step + 5]
  echo frame $&index residues $&r1 $&r2 $&r3 $&r4 $&r5 $&r6 mV
  let index = index + 1
end
print sampled_gain dac_step slowest_ns stalled_ns
print energy_vdd_pj energy_vrefp_pj energy_vrefn_pj
print carry_errors conv_ns gain_error_pct carry_margin_mv energy_pj
.endc
.end
