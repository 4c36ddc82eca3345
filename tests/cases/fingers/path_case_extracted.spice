* Finger check case: the five-stage path flat, one line per finger, as signoff extract writes it
.subckt path_case VINP VINN OUT GND
X0 A1 B1 S1 S1 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X1 S1 B1 A1 S1 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X2 B1 A1 S1 S1 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X3 S1 A1 B1 S1 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X4 A1 B1 GND GND sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X5 GND A1 B1 GND sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X6 A2 B2 S2 S2 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X7 S2 B2 A2 S2 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X8 B2 A2 S2 S2 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X9 S2 A2 B2 S2 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X10 A2 B2 S1 S1 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X11 S1 A2 B2 S1 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X12 A3 B3 S3 S3 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X13 S3 B3 A3 S3 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X14 B3 A3 S3 S3 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X15 S3 A3 B3 S3 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X16 A3 B3 S2 S2 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X17 S2 A3 B3 S2 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X18 A4 B4 S4 S4 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X19 S4 B4 A4 S4 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X20 B4 A4 S4 S4 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X21 S4 A4 B4 S4 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X22 A4 B4 S3 S3 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X23 S3 A4 B4 S3 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X24 A5 B5 OUT OUT sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X25 OUT B5 A5 OUT sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X26 B5 A5 OUT OUT sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u pre_layout=0
X27 OUT A5 B5 OUT sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X28 A5 B5 S4 S4 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X29 S4 A5 B5 S4 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X30 S1 GND cap_cmim l=19.945u w=19.945u
X31 A1 VINP cap_cmim l=18.205u w=18.205u
X32 B1 VINN cap_cmim l=18.205u w=18.205u
X33 S2 S1 cap_cmim l=19.945u w=19.945u
X34 A2 VINP cap_cmim l=18.205u w=18.205u
X35 B2 VINN cap_cmim l=18.205u w=18.205u
X36 S3 S2 cap_cmim l=19.945u w=19.945u
X37 A3 VINP cap_cmim l=18.205u w=18.205u
X38 B3 VINN cap_cmim l=18.205u w=18.205u
X39 S4 S3 cap_cmim l=19.945u w=19.945u
X40 A4 VINP cap_cmim l=18.205u w=18.205u
X41 B4 VINN cap_cmim l=18.205u w=18.205u
X42 OUT S4 cap_cmim l=19.945u w=19.945u
X43 A5 VINP cap_cmim l=18.205u w=18.205u
X44 B5 VINN cap_cmim l=18.205u w=18.205u
Cw0 A1 B1 1.43e-14
Cw1 A1 VINP 2.1e-15
Cw2 S1 GND 3.3e-15
Cw3 OUT GND 2.06e-15
.ends path_case
