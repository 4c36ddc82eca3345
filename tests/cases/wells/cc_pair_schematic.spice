** Well check case: the stage pair, as xschem writes it
.subckt cc_pair IN OUT A B GND
*.PININFO IN:B OUT:B A:B B:B GND:B
XMP1 A B OUT OUT sg13_lv_pmos w=20u l=0.5u ng=20 m=1
XMP2 B A OUT OUT sg13_lv_pmos w=20u l=0.5u ng=20 m=1
XMN1 A B IN IN sg13_lv_nmos w=10u l=0.5u ng=10 m=1
XMN2 B A IN IN sg13_lv_nmos w=10u l=0.5u ng=10 m=1
.ends
