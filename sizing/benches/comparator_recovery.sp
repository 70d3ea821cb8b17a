* comparator recovery from full steer to a residue of the other sign
.param window=20n
vdd vdd 0 {vdd}
ib ibias 0 10u
vcm cm 0 0.9
vd d 0 pwl(0 0.6 4n 0.6 4.05n @RESIDUE@)
ep inp cm d 0 0.5
en inn cm d 0 -0.5
vc clkc 0 pwl(0 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0 {4n+window} 0 {4.05n+window} {vdd} 40n {vdd})
cp outp 0 10f
cn outn 0 10f
xdut inp inn clkc outp outn ibias vdd 0 comparator

.control
set num_threads=1

* the preamplifier left to settle, no second decision
tran 5p 12n
let output = v(xdut.db) - v(xdut.da)
meas tran final find output at=11.9n
let excess = abs(output - final) - @BAND@ * abs(final)
meas tran zero_at when output=0 cross=last from=4.05n
meas tran quarter_at when excess=0 cross=last from=4.05n

* second decision at the end of the window
alterparam window = @WINDOW@
reset
tran 5p @STOP@
meas tran right_at when v(@RIGHT@)=@HALF@ rise=1 from=@WINDOW_END@
meas tran wrong_peak max v(@WRONG@) from=@WINDOW_END@ to=@STOP@
.endc
.end
