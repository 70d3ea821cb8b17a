* asynchronous sar sequencer for the benches, xspice digital models

* bit5 to bit0 and done1 to done6 copy the stored decisions without the logic
* delay, for the benches to read
.subckt sar_logic sample outp outn clkc ctlp4 ctlp3 ctlp2 ctlp1 ctlp0
+ ctln4 ctln3 ctln2 ctln1 ctln0 bit5 bit4 bit3 bit2 bit1 bit0
+ done1 done2 done3 done4 done5 done6 vdd vss
+ hold=0.15n logic=0.24n window=0.75n time_limit=2n

* every gate delay is one tick. The buffers that set the hold delay, the
* logic delay and the window take off the ticks and the half ramp on their
* paths, so each holds between the 50 % points of the analog edges.
.param tick=1p ramp=20p
.param start_delay={hold - 6*tick - ramp/2}
.param control_delay={logic - 4*tick - ramp/2}
.param clock_delay={logic - 8*tick - ramp/2}
.param step_delay={window + clock_delay}

* analog to digital at vdd/2
abridge [sample outp outn vss vdd] [sampled outp_d outn_d zero one] sense
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay={tick} fall_delay={tick})

* start hold after sample falls. A level would set off all six steps in
* the first iteration of the operating point, where sample is still at 0 V
* and the digital delays are not yet in force, so start takes the edge.
afall sampled tracking inverting
.model inverting d_inverter(rise_delay={tick} fall_delay={tick})
astart one tracking zero sampled start nul_start starting
.model starting d_dff(clk_delay={start_delay} set_delay={tick} reset_delay={tick} rise_delay={tick} fall_delay={tick})

* decisions of each step, reset while sample is high
.model gate_and d_and(rise_delay={tick} fall_delay={tick})
.model gate_or d_or(rise_delay={tick} fall_delay={tick})
.model store d_dff(clk_delay={tick} set_delay={tick} reset_delay={tick} rise_delay={tick} fall_delay={tick})

* a decision not made by the time limit is stored as 1, the vinp side higher
apto [outp_d timeout] pto gate_or

acur1 [start ~d1] cur1 gate_and
asetp1 [go1 pto ~n1] setp1 gate_and
asetn1 [go1 outn_d ~timeout ~p1] setn1 gate_and
ap1 zero zero setp1 sampled p1 nul_p1 store
an1 zero zero setn1 sampled n1 nul_n1 store
ad1 [p1 n1] d1 gate_or

acur2 [d1 ~d2] cur2 gate_and
asetp2 [go2 pto ~n2] setp2 gate_and
asetn2 [go2 outn_d ~timeout ~p2] setn2 gate_and
ap2 zero zero setp2 sampled p2 nul_p2 store
an2 zero zero setn2 sampled n2 nul_n2 store
ad2 [p2 n2] d2 gate_or

acur3 [d2 ~d3] cur3 gate_and
asetp3 [go3 pto ~n3] setp3 gate_and
asetn3 [go3 outn_d ~timeout ~p3] setn3 gate_and
ap3 zero zero setp3 sampled p3 nul_p3 store
an3 zero zero setn3 sampled n3 nul_n3 store
ad3 [p3 n3] d3 gate_or

acur4 [d3 ~d4] cur4 gate_and
asetp4 [go4 pto ~n4] setp4 gate_and
asetn4 [go4 outn_d ~timeout ~p4] setn4 gate_and
ap4 zero zero setp4 sampled p4 nul_p4 store
an4 zero zero setn4 sampled n4 nul_n4 store
ad4 [p4 n4] d4 gate_or

acur5 [d4 ~d5] cur5 gate_and
asetp5 [go5 pto ~n5] setp5 gate_and
asetn5 [go5 outn_d ~timeout ~p5] setn5 gate_and
ap5 zero zero setp5 sampled p5 nul_p5 store
an5 zero zero setn5 sampled n5 nul_n5 store
ad5 [p5 n5] d5 gate_or

acur6 [d5 ~d6] cur6 gate_and
asetp6 [go6 pto ~n6] setp6 gate_and
asetn6 [go6 outn_d ~timeout ~p6] setn6 gate_and
ap6 zero zero setp6 sampled p6 nul_p6 store
an6 zero zero setn6 sampled n6 nul_n6 store
ad6 [p6 n6] d6 gate_or

* clkc rises a logic delay and a window after the previous decision
.model stepping d_buffer(rise_delay={step_delay} fall_delay={tick})
aready2 d1 ready2 stepping
aready3 d2 ready3 stepping
aready4 d3 ready4 stepping
aready5 d4 ready5 stepping
aready6 d5 ready6 stepping
ago1 [cur1 start] go1 gate_and
ago2 [cur2 ready2] go2 gate_and
ago3 [cur3 ready3] go3 gate_and
ago4 [cur4 ready4] go4 gate_and
ago5 [cur5 ready5] go5 gate_and
ago6 [cur6 ready6] go6 gate_and
arequest [go1 go2 go3 go4 go5 go6] request gate_or

* A decision not made within the limit of clkc rising. The limit is timed by
* a capacitor that a current charges to vdd/2 while clkc is requested, not
* by a delay buffer, because in a run with an ideal block a buffer's pending
* rise outlived the fall of its input and timed out a step of the next frame.
atimer [request] [requested] timer_drive
.model timer_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={ramp} t_fall={ramp})
ctimer timer vss 1p
itimer vss timer {0.5p*vdd/time_limit}
sclear timer vss vss requested clearing
.model clearing sw(vt={-vdd/2} vh=0 ron=1 roff=1e12)
atimeout [timer] [timeout] sense

* outputs
aclock request clock_d clocking
.model clocking d_buffer(rise_delay={tick} fall_delay={clock_delay})
.model controlling d_buffer(rise_delay={control_delay} fall_delay={control_delay})
acp4 p1 cp4 controlling
acp3 p2 cp3 controlling
acp2 p3 cp2 controlling
acp1 p4 cp1 controlling
acp0 p5 cp0 controlling
acn4 n1 cn4 controlling
acn3 n2 cn3 controlling
acn2 n3 cn2 controlling
acn1 n4 cn1 controlling
acn0 n5 cn0 controlling
adrive [clock_d cp4 cp3 cp2 cp1 cp0 cn4 cn3 cn2 cn1 cn0]
+ [clkc ctlp4 ctlp3 ctlp2 ctlp1 ctlp0 ctln4 ctln3 ctln2 ctln1 ctln0] drive
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={ramp} t_fall={ramp})
areport [p1 p2 p3 p4 p5 p6 d1 d2 d3 d4 d5 d6]
+ [bit5 bit4 bit3 bit2 bit1 bit0 done1 done2 done3 done4 done5 done6] report
.model report dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={tick} t_fall={tick})
.ends
