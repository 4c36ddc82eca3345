** Well check case: an nMOS in an isolated p-well, as xschem writes it
.subckt isolated D G S PW NR GND
*.PININFO D:B G:B S:B PW:B NR:B GND:B
XM1 D G S PW sg13_lv_nmos w=2u l=0.13u ng=2 m=1
.ends
