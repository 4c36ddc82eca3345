* Well check case: the isolated p-well cell with two p-type pockets that nothing ties
.subckt isolated D G S PW NR GND
X0 D G S PW sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 S G D PW sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
Cw0 D G 7.208e-17
Cw1 GND NR 1.07734e-15
Cw2 NR PW 7.7854e-16
Cw3 NR well_4_05_1_2 1.927e-17
Cw4 NR well_n2_1_1_2 1.927e-17
Cw5 GND well_4_05_1_2 5.12e-18
Rfloat0 well_4_05_1_2 0 1e15
Rfloat1 well_n2_1_1_2 0 1e15
.ends isolated
