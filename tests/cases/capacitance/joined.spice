* a resistor across two nets
.subckt cap_array topp p1 vss
R0 topp__label0xt1 p1__label1xt0 4.5
.ends cap_array
