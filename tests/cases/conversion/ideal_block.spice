* ideal sar back end: split-capacitor dac and a latched comparator

* the windows are absolute times. Inside its window the comparator answers
* after slow in place of delay, or adds offset to the residue, and the
* sampled difference takes shift and second_shift.
.subckt sar_backend vinp vinn sample clkc ctlp[4] ctlp[3] ctlp[2] ctlp[1] ctlp[0] ctln[4] ctln[3] ctln[2] ctln[1] ctln[0]
+ outp outn vrefp vrefn ibias vdd vss
+ c0=10f cp=0 delay=0.5n slow=0.5n slow_from=0 slow_to=0 offset=0 offset_from=0 offset_to=1
+ shift=0 shift_from=0 shift_to=0 second_shift=0 second_from=0 second_to=0
+ kickp=0 kickn=0 supply=18k reference=6.41k

* controls under plain names
ep4 p4 vss ctlp[4] vss 1
ep3 p3 vss ctlp[3] vss 1
ep2 p2 vss ctlp[2] vss 1
ep1 p1 vss ctlp[1] vss 1
ep0 p0 vss ctlp[0] vss 1
en4 n4 vss ctln[4] vss 1
en3 n3 vss ctln[3] vss 1
en2 n2 vss ctln[2] vss 1
en1 n1 vss ctln[1] vss 1
en0 n0 vss ctln[0] vss 1

* sampling
.model switch sw(vt={vdd/2} vh=0 ron=10 roff=1e12)
.func within(from, to) {time >= from && time < to ? 1 : 0}
bheldp heldp vss v={v(vinp) + 0.5*(shift*within(shift_from, shift_to) + second_shift*within(second_from, second_to))}
bheldn heldn vss v={v(vinn) - 0.5*(shift*within(shift_from, shift_to) + second_shift*within(second_from, second_to))}
sp topp heldp sample vss switch
sn topn heldn sample vss switch

* bottom plates follow the control ramps, 'a' halves from vrefp to vrefn
* and 'b' halves from vrefn to vrefp
bp16a bp16a vss v={v(vrefp) - (v(vrefp) - v(vrefn))*v(p4)/v(vdd)}
bp16b bp16b vss v={v(vrefn) + (v(vrefp) - v(vrefn))*v(n4)/v(vdd)}
bn16a bn16a vss v={v(vrefp) - (v(vrefp) - v(vrefn))*v(n4)/v(vdd)}
bn16b bn16b vss v={v(vrefn) + (v(vrefp) - v(vrefn))*v(p4)/v(vdd)}
bp8a bp8a vss v={v(vrefp) - (v(vrefp) - v(vrefn))*v(p3)/v(vdd)}
bp8b bp8b vss v={v(vrefn) + (v(vrefp) - v(vrefn))*v(n3)/v(vdd)}
bn8a bn8a vss v={v(vrefp) - (v(vrefp) - v(vrefn))*v(n3)/v(vdd)}
bn8b bn8b vss v={v(vrefn) + (v(vrefp) - v(vrefn))*v(p3)/v(vdd)}
bp4a bp4a vss v={v(vrefp) - (v(vrefp) - v(vrefn))*v(p2)/v(vdd)}
bp4b bp4b vss v={v(vrefn) + (v(vrefp) - v(vrefn))*v(n2)/v(vdd)}
bn4a bn4a vss v={v(vrefp) - (v(vrefp) - v(vrefn))*v(n2)/v(vdd)}
bn4b bn4b vss v={v(vrefn) + (v(vrefp) - v(vrefn))*v(p2)/v(vdd)}
bp2a bp2a vss v={v(vrefp) - (v(vrefp) - v(vrefn))*v(p1)/v(vdd)}
bp2b bp2b vss v={v(vrefn) + (v(vrefp) - v(vrefn))*v(n1)/v(vdd)}
bn2a bn2a vss v={v(vrefp) - (v(vrefp) - v(vrefn))*v(n1)/v(vdd)}
bn2b bn2b vss v={v(vrefn) + (v(vrefp) - v(vrefn))*v(p1)/v(vdd)}
bp1 bp1 vss v={v(vrefn) + (v(vrefp) - v(vrefn))*v(n0)/v(vdd)}
bn1 bn1 vss v={v(vrefn) + (v(vrefp) - v(vrefn))*v(p0)/v(vdd)}

* arrays
cp16a topp bp16a {8*c0}
cp16b topp bp16b {8*c0}
cp8a topp bp8a {4*c0}
cp8b topp bp8b {4*c0}
cp4a topp bp4a {2*c0}
cp4b topp bp4b {2*c0}
cp2a topp bp2a {c0}
cp2b topp bp2b {c0}
cp1 topp bp1 {c0}
cpt topp vrefn {c0}
cn16a topn bn16a {8*c0}
cn16b topn bn16b {8*c0}
cn8a topn bn8a {4*c0}
cn8b topn bn8b {4*c0}
cn4a topn bn4a {2*c0}
cn4b topn bn4b {2*c0}
cn2a topn bn2a {c0}
cn2b topn bn2b {c0}
cn1 topn bn1 {c0}
cnt topn vrefn {c0}
cparasiticp topp vss {cp}
cparasiticn topn vss {cp}

* planted kickback from clkc
ckickp topp clkc {kickp}
ckickn topn clkc {kickn}

* comparator: the sign is latched as clkc rises and shown a delay later.
* The buffers are 14 ps short for the gates and the half ramp.
bdifference difference vss v={v(topp) - v(topn) + offset*within(offset_from, offset_to)}
bslowing slowing vss v={v(vdd)*within(slow_from, slow_to)}
asense [clkc slowing] [clock_d slowing_d] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
asign [difference] [sign_d] sign
.model sign adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
azero [vss] [zero] sense
alatch sign_d clock_d zero zero high low latch
.model latch d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
afast clock_d fast fast_delay
.model fast_delay d_buffer(rise_delay={delay - 14p} fall_delay=1p)
aslow clock_d late slow_delay
.model slow_delay d_buffer(rise_delay={slow - 14p} fall_delay=1p)
apickfast [fast ~slowing_d] fast_picked gate
apickslow [late slowing_d] slow_picked gate
.model gate d_and(rise_delay=1p fall_delay=1p)
adecided [fast_picked slow_picked] decided either
.model either d_or(rise_delay=1p fall_delay=1p)
ap [decided high] outp_d gate
an [decided low] outn_d gate
aout [outp_d outn_d] [outp outn] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* loads on the supply and the reference, and the bias input
rsupply vdd vss {supply}
rreference vrefp vss {reference}
rbias vdd ibias 10k
.ends
