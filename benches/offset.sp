* comparator input offset, bisection then a slow ramp up and down

.param differential=0
vsupply vdd 0 {vdd}
vcommon common 0 0.9
vdifferential differential 0 dc {differential}
einp inp common differential 0 0.5
einn inn common differential 0 -0.5
isink ibias 0 10u
* clkc is low for the SAR model's 0.75 ns window between its 50 % points,
* because the threshold moves with the reset time, and high for 1.96 ns
* because decisions near the threshold take up to 1.8 ns at 1.5 V
vclock clkc 0 pulse(0 {vdd} 0.75n 20p 20p 1.96n 2.73n)
xcomparator inp inn clkc outp outn ibias vdd 0 comparator
cloadp outp 0 10f
cloadn outn 0 10f

.control
set num_threads=1

* the const plot outlasts every reset, so all that the search keeps is made
* here, before the first analysis puts new vectors in a plot of its own
let period = 2.73n
let reading = 2.69n
let edge = 20p
let shift = 100p
let limit = 100m
let resolution = 0.5m
let step = 0.1m
let span = 5
let cycles = 4*span + 2
let twice = 2*period
let second = period + reading
let low = -limit
let high = limit
let middle = 0
let wins = vector(cycles)
let levels = vector(cycles)
let points = vector(4*(cycles - 1) + 2)
let upward = 0
let downward = 0
let upward_found = 0
let downward_found = 0
let offset_mv = 0
let cycle = 0

* Bisection, two cycles each, the second read. The first decision starts
* from the operating point, while every later one follows an equaliser
* pulse, and on the extracted cell the two thresholds differ by up to 1 mV.
while high - low gt resolution
  let middle = (low + high)/2
  alterparam differential = $&middle
  reset
  tran 20p $&twice
  let difference = v(outp) - v(outn)
  meas tran margin find difference at=$&second
  if margin gt 0
    let high = middle
  else
    let low = middle
  end
end
let middle = (low + high)/2

* ramp up and back, one step per cycle, after a first cycle at the
* ramp's first level that is not read. The ramp reaches 0.5 mV each way,
* and the search leaves the threshold within 0.2 mV of its result.
let cycle = 1
while cycle lt cycles
  let levels[cycle] = middle + step*(span - abs(2*span - cycle + 1))
  let cycle = cycle + 1
end
let levels[0] = levels[1]

* input steps just after clkc falls
let points[0] = 0
let points[1] = levels[0]
let cycle = 1
while cycle lt cycles
  let points[4*cycle - 2] = cycle*period + shift
  let points[4*cycle - 1] = levels[cycle - 1]
  let points[4*cycle] = cycle*period + shift + edge
  let points[4*cycle + 1] = levels[cycle]
  let cycle = cycle + 1
end

let first = levels[0]
alterparam differential = $&first
reset
alter @vdifferential[pwl] = points
let stop = cycles*period
tran 20p $&stop
let difference = v(outp) - v(outn)
let cycle = 0
while cycle lt cycles
  let instant = cycle*period + reading
  meas tran margin find difference at=$&instant
  let wins[cycle] = margin gt 0
  let cycle = cycle + 1
end

* switching points
let cycle = 2
while cycle lt cycles
  if cycle le 2*span + 1
    if upward_found eq 0 and wins[cycle] eq 1 and wins[cycle - 1] eq 0
      let upward = levels[cycle]
      let upward_found = 1
    end
  else
    if downward_found eq 0 and wins[cycle] eq 0 and wins[cycle - 1] eq 1
      let downward = levels[cycle]
      let downward_found = 1
    end
  end
  let cycle = cycle + 1
end

* without both switching points the row must fail: a search that ran off an
* end of the range prints that end, +-100 mV, and any other prints 999 mV
if upward_found and downward_found
  let offset_mv = 1e3*(upward + downward)/2
  if offset_mv gt 1e3*limit
    let offset_mv = 1e3*limit
  end
  if offset_mv lt -1e3*limit
    let offset_mv = -1e3*limit
  end
else
  let offset_mv = 999
  if high eq limit
    let offset_mv = 1e3*limit
  end
  if low eq -limit
    let offset_mv = -1e3*limit
  end
end
setplot const
print offset_mv
.endc
.end
