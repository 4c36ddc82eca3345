* Balance test netlist: A carries 10.00 fF, B 10.19 fF, so cap_pct is 1.9
.subckt cc_pair IN OUT A B GND
Cw0 A B 4f
Cw1 A GND 6f
Cw2 B GND 6.19f
.ends
