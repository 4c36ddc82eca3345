** Finger check case: a matched pair with two shorted dummies, as xschem writes it
.subckt pair D1 D2 G1 G2 S B
*.PININFO D1:B D2:B G1:B G2:B S:B B:B
XM1 D1 G1 S B sg13_lv_nmos w=4u l=0.5u ng=4 m=1
XM2 D2 G2 S B sg13_lv_nmos w=4u l=0.5u ng=4 m=1
XMD1 B B B B sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMD2 B B B B sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends
