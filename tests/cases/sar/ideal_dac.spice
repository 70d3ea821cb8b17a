* ideal split-capacitor dac, 18.75 mV per code with 0.6 V between the references

.subckt ideal_dac sample vinp vinn topp topn ctlp4 ctlp3 ctlp2 ctlp1 ctlp0
+ ctln4 ctln3 ctln2 ctln1 ctln0 vrefp vrefn c0=10f

* sampling
.model closing sw(vt={vdd/2} vh=0 ron=10 roff=1e12)
sp topp vinp sample 0 closing
sn topn vinn sample 0 closing

* bottom plates, each half from its own control
.func pick(control, high, low) {control > vdd/2 ? high : low}
bp16a p16a 0 v=pick(v(ctlp4), v(vrefn), v(vrefp))
bp16b p16b 0 v=pick(v(ctln4), v(vrefp), v(vrefn))
bn16a n16a 0 v=pick(v(ctln4), v(vrefn), v(vrefp))
bn16b n16b 0 v=pick(v(ctlp4), v(vrefp), v(vrefn))
bp8a p8a 0 v=pick(v(ctlp3), v(vrefn), v(vrefp))
bp8b p8b 0 v=pick(v(ctln3), v(vrefp), v(vrefn))
bn8a n8a 0 v=pick(v(ctln3), v(vrefn), v(vrefp))
bn8b n8b 0 v=pick(v(ctlp3), v(vrefp), v(vrefn))
bp4a p4a 0 v=pick(v(ctlp2), v(vrefn), v(vrefp))
bp4b p4b 0 v=pick(v(ctln2), v(vrefp), v(vrefn))
bn4a n4a 0 v=pick(v(ctln2), v(vrefn), v(vrefp))
bn4b n4b 0 v=pick(v(ctlp2), v(vrefp), v(vrefn))
bp2a p2a 0 v=pick(v(ctlp1), v(vrefn), v(vrefp))
bp2b p2b 0 v=pick(v(ctln1), v(vrefp), v(vrefn))
bn2a n2a 0 v=pick(v(ctln1), v(vrefn), v(vrefp))
bn2b n2b 0 v=pick(v(ctlp1), v(vrefp), v(vrefn))
bp1 p1 0 v=pick(v(ctln0), v(vrefp), v(vrefn))
bn1 n1 0 v=pick(v(ctlp0), v(vrefp), v(vrefn))

* arrays, 32 c0 on each side with the termination
cp16a topp p16a {8*c0}
cp16b topp p16b {8*c0}
cp8a topp p8a {4*c0}
cp8b topp p8b {4*c0}
cp4a topp p4a {2*c0}
cp4b topp p4b {2*c0}
cp2a topp p2a {c0}
cp2b topp p2b {c0}
cp1 topp p1 {c0}
cpt topp 0 {c0}
cn16a topn n16a {8*c0}
cn16b topn n16b {8*c0}
cn8a topn n8a {4*c0}
cn8b topn n8b {4*c0}
cn4a topn n4a {2*c0}
cn4b topn n4b {2*c0}
cn2a topn n2a {c0}
cn2b topn n2b {c0}
cn1 topn n1 {c0}
cnt topn 0 {c0}
.ends
