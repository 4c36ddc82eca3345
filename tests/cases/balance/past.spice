* Balance test netlist: A carries 10.00 fF, B 10.21 fF, so cap_pct is 2.1
.subckt cc_pair IN OUT A B GND
Cw0 A B 4f
Cw1 A GND 6f
Cw2 B GND 6.21f
.ends
