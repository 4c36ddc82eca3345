* Reduction case: one device of three fingers, X2 drawn the other way round, X3 continued on a second line
.subckt hand D S G B
X1 D G S B sg13_lv_nmos ad=0.1p pd=1.5u as=0.2p ps=1.6u w=1u l=0.5u pre_layout=0
X2 S G D B sg13_lv_nmos ad=0.4p pd=1.4u as=0.8p ps=1.8u w=1u l=0.5u pre_layout=0
Cw0 D S 1.5e-15
X3 D G S B sg13_lv_nmos ad=0.016p pd=1.216u
+ as=0.032p ps=1.232u w=1u l=0.5u pre_layout=0
* parasitics and a capacitor pass unchanged
Cw1 D  GND   2.25e-16
Cw2 G well_3_4 6.06e-18 $ to the well
XC1 D S cap_cmim w=5.0u l=5.0u
Rfloat0 well_3_4 0 1e15
.ends hand
