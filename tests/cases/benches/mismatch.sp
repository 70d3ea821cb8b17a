* a transistor's current before and after alterparam and reset
.param bias=0.6
vgate gate 0 {bias}
vdrain drain 0 0.9
xtransistor drain gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

.control
let before_ua = 0
let after_ua = 0
op
let before_ua = -1e6*i(vdrain)

alterparam bias=0.7
reset
op
alterparam bias=0.6
reset
op
let after_ua = -1e6*i(vdrain)
setplot const
print before_ua after_ua
.endc
.end
