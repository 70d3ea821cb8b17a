* comparator decision time at 1 mV, worse polarity

.param differential=1m
vsupply vdd 0 {vdd}
vcommon common 0 0.9
vdifferential differential 0 dc {differential}
einp inp common differential 0 0.5
einn inn common differential 0 -0.5
isink ibias 0 10u
vclock clkc 0 pulse(0 {vdd} 2n 20p 20p 1.96n 4n)
xcomparator inp inn clkc outp outn ibias vdd 0 comparator
cloadp outp 0 10f
cloadn outn 0 10f

.control
set num_threads=1

* made before the first analysis, in the const plot, which outlasts reset
let overdrive = 1m
let failing = 99
let tdec_outp_ns = failing
let tdec_outn_ns = failing
let tdec_ns = failing

* one cycle for each polarity
foreach side 1 -1
  let input = $side*overdrive
  alterparam differential = $&input
  reset
  tran 10p 4n
  let half = v(vdd)[0]/2
  let correct = v(outp)
  let other = v(outn)
  if $side lt 0
    let correct = v(outn)
    let other = v(outp)
  end

  * the other output past 50 %, or the correct one never there, keeps 99 ns,
  * which fails the row
  let delay = failing
  if vecmax(other) lt half and vecmax(correct) gt half
    meas tran clock when v(clkc)=$&half rise=1
    meas tran decided when correct=$&half rise=1
    let delay = (decided - clock)*1e9
  end
  if $side gt 0
    let tdec_outp_ns = delay
  else
    let tdec_outn_ns = delay
  end
end

let tdec_ns = tdec_outp_ns
if tdec_outn_ns gt tdec_ns
  let tdec_ns = tdec_outn_ns
end
setplot const
print tdec_outp_ns tdec_outn_ns tdec_ns
.endc
.end
