* comparator threshold after an equaliser pulse against the first decision

* A fixed input of 2 mV, either polarity, with clkc low for 6 ns from the
* operating point, then high for 2 ns (the first decision), low for 2 ns
* (the reset, which starts with the equaliser pulse) and high again. The
* preamplifier's differential output just before each rise is read. The two
* polarities give the gain from the first readings, and each polarity's
* input-referred shift of the second decision's threshold is its change
* from the first reading to the later one over that gain.
.param differential=2m
vsupply vdd 0 {vdd}
vcommon common 0 0.9
vdifferential differential 0 dc {differential}
einp inp common differential 0 0.5
einn inn common differential 0 -0.5
isink ibias 0 10u
vclock clkc 0 pwl(0 0 6n 0 6.02n {vdd} 8n {vdd} 8.02n 0 10n 0 10.02n {vdd} 12n {vdd})
xcomparator inp inn clkc outp outn ibias vdd 0 comparator
cloadp outp 0 10f
cloadn outn 0 10f

.control
set num_threads=1

* made before the first analysis, in the const plot, which outlasts reset
let input = 2m
let first_p = 0
let later_p = 0
let first_n = 0
let later_n = 0
let gain = 0
let shift_p_mv = 999
let shift_n_mv = 999

foreach side 1 -1
  let value = $side*input
  alterparam differential = $&value
  reset
  tran 10p 11n
  let output = v(xcomparator.da) - v(xcomparator.db)
  meas tran first find output at=5.99n
  meas tran later find output at=9.99n
  if $side gt 0
    let first_p = first
    let later_p = later
  else
    let first_n = first
    let later_n = later
  end
end

let gain = (first_p - first_n)/(2*input)
let shift_p_mv = (first_p - later_p)/gain*1e3
let shift_n_mv = (first_n - later_n)/gain*1e3
setplot const
print gain shift_p_mv shift_n_mv
.endc
.end
