* comparator decision at 1 mV, preamplifier settled
vdd vdd 0 {vdd}
ib ibias 0 10u
vcm cm 0 0.9
vd d 0 1m
ep inp cm d 0 0.5
en inn cm d 0 -0.5
vc clkc 0 pulse(0 {vdd} 3n 50p 50p 2n 4n)
cp outp 0 10f
cn outn 0 10f
xdut inp inn clkc outp outn ibias vdd 0 comparator

.control
set num_threads=1
tran 5p 9.5n
meas tran decision trig v(clkc) val=@HALF@ rise=2 targ v(outp) val=@HALF@ rise=2
meas tran wrong_peak max v(outn) from=7n to=9n
.endc
.end
