* comparator offset by bisection, with a planted threshold shift
vdd vdd 0 {vdd}
ib ibias 0 10u
vcm cm 0 0.9
vd d 0 0
ep inp cm d 0 0.5
en inn cm d 0 -0.5
vc clkc 0 @CLOCK@
cp outp 0 10f
cn outn 0 10f
xdut inp inn clkc outp outn ibias vdd 0 comparator

.control
set num_threads=1
setplot const
@PLANT@
* bisection of vinp - vinn, outp high at the end of the compare phase means
* the input lies above the switching point
let low = -@RANGE@
let high = @RANGE@
let step = 0
while step < @STEPS@
  let middle = (low + high) / 2
  alter vd dc = $&middle
  tran 10p @READ@
  let last = length(v(outp)) - 1
  if v(outp)[last] > v(outn)[last]
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let offset_mv = 1000 * (low + high) / 2
print offset_mv
.endc
.end
