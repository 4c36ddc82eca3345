* Well check case: an nMOS in an isolated p-well with every well tied, and an untied substrate that signoff ties
.subckt isolated D G S PW NR GND
X0 D G S PW sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 S G D PW sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Cw0 D G 7.208e-17
Cw1 D GND 2.509e-17
Cw2 G PW 2.6668e-16
Cw3 GND NR 1.07734e-15
Cw4 NR PW 7.7854e-16
Cw5 NR untied_substrate 3.8833e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends isolated
