* comparator: diode-loaded preamplifier, pmos-input strongarm latch, buffers
* w, l and finger counts are written by sizing/size.tcl

.subckt comparator inp inn clkc outp outn ibias vdd vss
* bias
xmirror ibias nb vdd mirror_p
xbias1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xtail1 s nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xtail2 s nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xtail3 s nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xtail4 s nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xtail5 s nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xtail6 s nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xtail7 s nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xtail8 s nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xtail9 s nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xtail10 s nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xtaild1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
xtaild2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=1

* preamplifier
xpair da db inp inn s vss pair_cc
xloada1 vdd vdd da vss sky130_fd_pr__nfet_01v8 w=1.25 l=2
xloada2 vdd vdd da vss sky130_fd_pr__nfet_01v8 w=1.25 l=2
xloada3 vdd vdd da vss sky130_fd_pr__nfet_01v8 w=1.25 l=2
xloada4 vdd vdd da vss sky130_fd_pr__nfet_01v8 w=1.25 l=2
xloadb1 vdd vdd db vss sky130_fd_pr__nfet_01v8 w=1.25 l=2
xloadb2 vdd vdd db vss sky130_fd_pr__nfet_01v8 w=1.25 l=2
xloadb3 vdd vdd db vss sky130_fd_pr__nfet_01v8 w=1.25 l=2
xloadb4 vdd vdd db vss sky130_fd_pr__nfet_01v8 w=1.25 l=2
xloadd1 vdd vss vdd vss sky130_fd_pr__nfet_01v8 w=1.25 l=2
xloadd2 vdd vss vdd vss sky130_fd_pr__nfet_01v8 w=1.25 l=2
* equaliser fingers, alternating da and db
xequal1 da eq db vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
xequal2 db eq da vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
xequal3 da eq db vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
xequal4 db eq da vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15
xequal5 da eq db vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15

* clock and equaliser pulse, eq = nor(clkc, three inversions of clkc)
xclockp clkb clkc vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
xclockn clkb clkc vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
xdelay1p d1 clkc vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xdelay1n d1 clkc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xdelay2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xdelay2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xdelay3p d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
xdelay3n d3 d2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
xnor1p e1 clkc vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15
xnor2p eq d3 e1 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15
xnor1n eq clkc vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xnor2n eq d3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15

* latch
xltail1 lt clkb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
xltail2 lt clkb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
xlatcha1 xa da lt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xlatcha2 xa da lt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xlatcha3 xa da lt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xlatcha4 xa da lt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xlatchb1 xb db lt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xlatchb2 xb db lt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xlatchb3 xb db lt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xlatchb4 xb db lt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
* row-end dummies, off, inner diffusion on the latch tail node
xlatchd1 lt vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xlatchd2 lt vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
xcrossa la lb xa vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15
xcrossb lb la xb vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15
xregena la lb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xregenb lb la vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
* row-end dummies of the cross pairs, off, inner diffusion on xa, xb or vss
xcrossda1 xa vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
xcrossda2 xa vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
xcrossdb1 xb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
xcrossdb2 xb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15
xregenda1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xregenda2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xregendb1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xregendb2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xreseta1 xa clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xresetb1 xb clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xreseta2 la clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xresetb2 lb clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15

* output buffers, the first inverter skewed high
xbuffera1p ba la vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xbuffera1n ba la vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xbuffera2p outp ba vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xbuffera2n outp ba vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xbufferb1p bb lb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xbufferb1n bb lb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xbufferb2p outn bb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xbufferb2n outn bb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
