* sampling gate settling over a full-scale step
.include side.sp

vdd vdd 0 {supply}
vss vss 0 0
vsample sample 0 pwl(0 0 @start@ 0 @on@ {supply} @end@ {supply} @off@ 0)
vsampleb sampleb 0 pwl(0 {supply} @start@ {supply} @on@ 0 @end@ 0 @off@ {supply})

* code 0 to 63
vupp inupp 0 @high@
vupn inupn 0 @low@
xupp inupp topupp sample sampleb vdd vss sampling_side
xupn inupn topupn sample sampleb vdd vss sampling_side

* code 63 to 0
vdownp indownp 0 @low@
vdownn indownn 0 @high@
xdownp indownp topdownp sample sampleb vdd vss sampling_side
xdownn indownn topdownn sample sampleb vdd vss sampling_side

* previous samples
.ic v(topupp)=@low@ v(topupn)=@high@ v(topdownp)=@high@ v(topdownn)=@low@

.control
set num_threads=1
option reltol=1e-5 abstol=1e-13 vntol=1e-7
tran 2p @stop@ 0 5p
meas tran upp find v(topupp) at=@end@
meas tran upn find v(topupn) at=@end@
meas tran downp find v(topdownp) at=@end@
meas tran downn find v(topdownn) at=@end@
let step_up_lsb = ((upp - upn) - (@high@ - @low@)) / @lsb@
let step_down_lsb = ((downp - downn) - (@low@ - @high@)) / @lsb@
print step_up_lsb
print step_down_lsb
.endc
.end
