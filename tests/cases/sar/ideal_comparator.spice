* ideal latched comparator, deciding a fixed delay after clkc rises

.subckt ideal_comparator inp inn clkc outp outn delay=0.5n
bsign sign 0 v={v(inp) > v(inn) ? vdd : 0}
asense [clkc sign] [clock_d sign_d] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
azero [0] [zero] sense

* the latch takes the sign when the delayed clock rises, and both outputs
* return low with clkc
alate clock_d late deciding
.model deciding d_buffer(rise_delay={delay} fall_delay=1p)
alatch sign_d late zero zero high low latch
.model latch d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
ap [late high] outp_d gate
an [late low] outn_d gate
.model gate d_and(rise_delay=1p fall_delay=1p)
aout [outp_d outn_d] [outp outn] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends

* a comparator that never decides
.subckt silent_comparator inp inn clkc outp outn
vp outp 0 0
vn outn 0 0
.ends
