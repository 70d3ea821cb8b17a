* conversion with a figure that overflows to inf
vsupply vdd 0 {vdd}
vreferencep vrefp 0 0.641
vreferencen vrefn 0 0
isink ibias 0 10u
vinp vinp 0 1.0
vinn vinn 0 0.8
vsample sample 0 pulse({vdd} 0 2n 20p 20p 20n 40n)
xsar sample outp outn clkc ctlp4 ctlp3 ctlp2 ctlp1 ctlp0 ctln4 ctln3 ctln2 ctln1 ctln0
+ bit5 bit4 bit3 bit2 bit1 bit0 done1 done2 done3 done4 done5 done6 vdd 0 sar_logic
xblock vinp vinn sample clkc ctlp4 ctlp3 ctlp2 ctlp1 ctlp0 ctln4 ctln3 ctln2 ctln1 ctln0
+ outp outn vrefp vrefn ibias vdd 0 sar_backend

.control
set num_threads=1
tran 10p 4n
meas tran decided when v(done1)=0.9 rise=1
let conv_ns = 1e9*decided*1e300*1e300
print conv_ns
.endc
.end
