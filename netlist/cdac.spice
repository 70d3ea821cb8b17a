* differential cdac: cap_array, top-plate sampling gates, bottom-plate drivers
* w, l and finger counts are written by sizing/size.tcl

.subckt cdac vinp vinn sample ctlp[4] ctlp[3] ctlp[2] ctlp[1] ctlp[0] ctln[4] ctln[3] ctln[2] ctln[1] ctln[0] topp topn vrefp vrefn vdd vss
* array, termination units on vrefn
xarray topp topn p16a p16b p8a p8b p4a p4b p2a p2b p1 vrefn n16a n16b n8a n8b n4a n4b n2a n2b n1 vrefn vss cap_array

* sampling gate of topp, closed while sample is high
xholdpn hold_p sample vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xholdpp hold_p sample vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xtrackpn track_p hold_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xtrackpp track_p hold_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xgatepn1 topp track_p vinp vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15
xgatepn2 topp track_p vinp vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15
xgatepn3 topp track_p vinp vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15
xgatepn4 topp track_p vinp vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15
xgatepn5 topp track_p vinp vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15
xgatepn6 topp track_p vinp vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15
xgatepp1 topp hold_p vinp vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatepp2 topp hold_p vinp vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatepp3 topp hold_p vinp vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatepp4 topp hold_p vinp vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatepp5 topp hold_p vinp vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatepp6 topp hold_p vinp vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatepp7 topp hold_p vinp vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatepp8 topp hold_p vinp vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatepp9 topp hold_p vinp vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatepp10 topp hold_p vinp vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatepp11 topp hold_p vinp vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35

* sampling gate of topn, closed while sample is high
xholdnn hold_n sample vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xholdnp hold_n sample vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xtracknn track_n hold_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xtracknp track_n hold_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xgatenn1 topn track_n vinn vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15
xgatenn2 topn track_n vinn vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15
xgatenn3 topn track_n vinn vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15
xgatenn4 topn track_n vinn vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15
xgatenn5 topn track_n vinn vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15
xgatenn6 topn track_n vinn vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15
xgatenp1 topn hold_n vinn vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatenp2 topn hold_n vinn vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatenp3 topn hold_n vinn vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatenp4 topn hold_n vinn vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatenp5 topn hold_n vinn vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatenp6 topn hold_n vinn vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatenp7 topn hold_n vinn vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatenp8 topn hold_n vinn vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatenp9 topn hold_n vinn vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatenp10 topn hold_n vinn vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35
xgatenp11 topn hold_n vinn vdd sky130_fd_pr__pfet_01v8_lvt w=3.95 l=0.35

* bottom-plate drivers of side p; a control high selects the first rail
xp16a_invn p16a_off ctlp[4] vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp16a_invp p16a_off ctlp[4] vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp16a_bufn p16a_on p16a_off vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp16a_bufp p16a_on p16a_off vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp16a_on1 p16a p16a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp16a_on2 p16a p16a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp16a_on3 p16a p16a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp16a_on4 p16a p16a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp16a_off1 p16a p16a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp16a_off2 p16a p16a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp16a_off3 p16a p16a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp16a_off4 p16a p16a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp16b_invn p16b_off ctln[4] vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp16b_invp p16b_off ctln[4] vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp16b_bufn p16b_on p16b_off vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp16b_bufp p16b_on p16b_off vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp16b_on1 p16b p16b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp16b_on2 p16b p16b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp16b_on3 p16b p16b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp16b_on4 p16b p16b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp16b_off1 p16b p16b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp16b_off2 p16b p16b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp16b_off3 p16b p16b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp16b_off4 p16b p16b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp8a_invn p8a_off ctlp[3] vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp8a_invp p8a_off ctlp[3] vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp8a_bufn p8a_on p8a_off vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp8a_bufp p8a_on p8a_off vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp8a_on1 p8a p8a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp8a_on2 p8a p8a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp8a_on3 p8a p8a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp8a_on4 p8a p8a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp8a_off1 p8a p8a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp8a_off2 p8a p8a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp8a_off3 p8a p8a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp8a_off4 p8a p8a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp8b_invn p8b_off ctln[3] vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp8b_invp p8b_off ctln[3] vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp8b_bufn p8b_on p8b_off vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp8b_bufp p8b_on p8b_off vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp8b_on1 p8b p8b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp8b_on2 p8b p8b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp8b_on3 p8b p8b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp8b_on4 p8b p8b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp8b_off1 p8b p8b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp8b_off2 p8b p8b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp8b_off3 p8b p8b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp8b_off4 p8b p8b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp4a_invn p4a_off ctlp[2] vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp4a_invp p4a_off ctlp[2] vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp4a_bufn p4a_on p4a_off vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp4a_bufp p4a_on p4a_off vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp4a_on1 p4a p4a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp4a_on2 p4a p4a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp4a_on3 p4a p4a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp4a_on4 p4a p4a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp4a_off1 p4a p4a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp4a_off2 p4a p4a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp4a_off3 p4a p4a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp4a_off4 p4a p4a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp4b_invn p4b_off ctln[2] vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp4b_invp p4b_off ctln[2] vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp4b_bufn p4b_on p4b_off vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp4b_bufp p4b_on p4b_off vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp4b_on1 p4b p4b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp4b_on2 p4b p4b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp4b_on3 p4b p4b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp4b_on4 p4b p4b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp4b_off1 p4b p4b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp4b_off2 p4b p4b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp4b_off3 p4b p4b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp4b_off4 p4b p4b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp2a_invn p2a_off ctlp[1] vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp2a_invp p2a_off ctlp[1] vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp2a_bufn p2a_on p2a_off vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp2a_bufp p2a_on p2a_off vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp2a_on1 p2a p2a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp2a_on2 p2a p2a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp2a_on3 p2a p2a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp2a_on4 p2a p2a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp2a_off1 p2a p2a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp2a_off2 p2a p2a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp2a_off3 p2a p2a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp2a_off4 p2a p2a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp2b_invn p2b_off ctln[1] vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp2b_invp p2b_off ctln[1] vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp2b_bufn p2b_on p2b_off vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp2b_bufp p2b_on p2b_off vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp2b_on1 p2b p2b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp2b_on2 p2b p2b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp2b_on3 p2b p2b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp2b_on4 p2b p2b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp2b_off1 p2b p2b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp2b_off2 p2b p2b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp2b_off3 p2b p2b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp2b_off4 p2b p2b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp1_invn p1_off ctln[0] vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp1_invp p1_off ctln[0] vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp1_bufn p1_on p1_off vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xp1_bufp p1_on p1_off vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xp1_on1 p1 p1_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp1_on2 p1 p1_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp1_on3 p1 p1_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp1_on4 p1 p1_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp1_off1 p1 p1_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp1_off2 p1 p1_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp1_off3 p1 p1_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xp1_off4 p1 p1_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15

* bottom-plate drivers of side n; a control high selects the first rail
xn16a_invn n16a_off ctln[4] vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn16a_invp n16a_off ctln[4] vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xn16a_bufn n16a_on n16a_off vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn16a_bufp n16a_on n16a_off vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xn16a_on1 n16a n16a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn16a_on2 n16a n16a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn16a_on3 n16a n16a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn16a_on4 n16a n16a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn16a_off1 n16a n16a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn16a_off2 n16a n16a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn16a_off3 n16a n16a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn16a_off4 n16a n16a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn16b_invn n16b_off ctlp[4] vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn16b_invp n16b_off ctlp[4] vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xn16b_bufn n16b_on n16b_off vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn16b_bufp n16b_on n16b_off vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xn16b_on1 n16b n16b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn16b_on2 n16b n16b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn16b_on3 n16b n16b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn16b_on4 n16b n16b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn16b_off1 n16b n16b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn16b_off2 n16b n16b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn16b_off3 n16b n16b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn16b_off4 n16b n16b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn8a_invn n8a_off ctln[3] vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn8a_invp n8a_off ctln[3] vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xn8a_bufn n8a_on n8a_off vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn8a_bufp n8a_on n8a_off vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xn8a_on1 n8a n8a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn8a_on2 n8a n8a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn8a_on3 n8a n8a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn8a_on4 n8a n8a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn8a_off1 n8a n8a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn8a_off2 n8a n8a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn8a_off3 n8a n8a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn8a_off4 n8a n8a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn8b_invn n8b_off ctlp[3] vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn8b_invp n8b_off ctlp[3] vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xn8b_bufn n8b_on n8b_off vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn8b_bufp n8b_on n8b_off vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xn8b_on1 n8b n8b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn8b_on2 n8b n8b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn8b_on3 n8b n8b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn8b_on4 n8b n8b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn8b_off1 n8b n8b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn8b_off2 n8b n8b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn8b_off3 n8b n8b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn8b_off4 n8b n8b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn4a_invn n4a_off ctln[2] vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn4a_invp n4a_off ctln[2] vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xn4a_bufn n4a_on n4a_off vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn4a_bufp n4a_on n4a_off vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xn4a_on1 n4a n4a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn4a_on2 n4a n4a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn4a_on3 n4a n4a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn4a_on4 n4a n4a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn4a_off1 n4a n4a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn4a_off2 n4a n4a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn4a_off3 n4a n4a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn4a_off4 n4a n4a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn4b_invn n4b_off ctlp[2] vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn4b_invp n4b_off ctlp[2] vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xn4b_bufn n4b_on n4b_off vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn4b_bufp n4b_on n4b_off vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xn4b_on1 n4b n4b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn4b_on2 n4b n4b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn4b_on3 n4b n4b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn4b_on4 n4b n4b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn4b_off1 n4b n4b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn4b_off2 n4b n4b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn4b_off3 n4b n4b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn4b_off4 n4b n4b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn2a_invn n2a_off ctln[1] vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn2a_invp n2a_off ctln[1] vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xn2a_bufn n2a_on n2a_off vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn2a_bufp n2a_on n2a_off vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xn2a_on1 n2a n2a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn2a_on2 n2a n2a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn2a_on3 n2a n2a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn2a_on4 n2a n2a_on vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn2a_off1 n2a n2a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn2a_off2 n2a n2a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn2a_off3 n2a n2a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn2a_off4 n2a n2a_off vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn2b_invn n2b_off ctlp[1] vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn2b_invp n2b_off ctlp[1] vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xn2b_bufn n2b_on n2b_off vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn2b_bufp n2b_on n2b_off vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xn2b_on1 n2b n2b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn2b_on2 n2b n2b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn2b_on3 n2b n2b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn2b_on4 n2b n2b_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn2b_off1 n2b n2b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn2b_off2 n2b n2b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn2b_off3 n2b n2b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn2b_off4 n2b n2b_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn1_invn n1_off ctlp[0] vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn1_invp n1_off ctlp[0] vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xn1_bufn n1_on n1_off vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15
xn1_bufp n1_on n1_off vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15
xn1_on1 n1 n1_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn1_on2 n1 n1_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn1_on3 n1 n1_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn1_on4 n1 n1_on vrefp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn1_off1 n1 n1_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn1_off2 n1 n1_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn1_off3 n1 n1_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
xn1_off4 n1 n1_off vrefn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends
