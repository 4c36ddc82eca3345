* Balance test netlist with an unreadable capacitor value
.subckt cc_pair IN OUT A B GND
Cw0 A B 4f
Cw1 A GND 6.x2f
Cw2 B GND 6f
.ends
