* sampled gain of the sampling gate
.include side.sp

vdd vdd 0 {supply}
vss vss 0 0
vsample sample 0 pwl(0 {supply} @end@ {supply} @off@ 0)
vsampleb sampleb 0 pwl(0 0 @end@ 0 @off@ {supply})

* positive input
vhighp inhighp 0 @high@
vhighn inhighn 0 @low@
xhighp inhighp tophighp sample sampleb vdd vss sampling_side
xhighn inhighn tophighn sample sampleb vdd vss sampling_side

* negative input
vlowp inlowp 0 @low@
vlown inlown 0 @high@
xlowp inlowp toplowp sample sampleb vdd vss sampling_side
xlown inlown toplown sample sampleb vdd vss sampling_side

.control
set num_threads=1
option reltol=1e-5 abstol=1e-13 vntol=1e-7
tran 2p @stop@ 0 5p
meas tran highp find v(tophighp) at=@hold@
meas tran highn find v(tophighn) at=@hold@
meas tran lowp find v(toplowp) at=@hold@
meas tran lown find v(toplown) at=@hold@
let held = (highp - highn) - (lowp - lown)
let gain_error_pct = 100 * (held / (2 * (@high@ - @low@)) - 1)
print gain_error_pct
.endc
.end
