* sar back end: cdac and comparator, sequencing logic outside the block

.subckt sar_backend vinp vinn sample clkc ctlp[4] ctlp[3] ctlp[2] ctlp[1] ctlp[0] ctln[4] ctln[3] ctln[2] ctln[1] ctln[0] outp outn vrefp vrefn ibias vdd vss
xcdac vinp vinn sample ctlp[4] ctlp[3] ctlp[2] ctlp[1] ctlp[0] ctln[4] ctln[3] ctln[2] ctln[1] ctln[0] topp topn vrefp vrefn vdd vss cdac
xcomparator topp topn clkc outp outn ibias vdd vss comparator
.ends
