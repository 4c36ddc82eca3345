* Balance test netlist: A carries 10.0 fF, B 10.3 fF, so cap_pct is 3.0
* centroid_test: DA and DB 20.0 fF each, GA 10.0 fF and GB 10.1 fF, so 0.0 and 1.0
.subckt cc_pair IN OUT A B GND
X0 A B IN IN sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u
X1 B A IN IN sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.5u
X2 OUT B A OUT sg13_lv_pmos ad=0.34p pd=2.68u
+ as=0.19p ps=1.38u w=1u l=0.5u
X3 OUT A B OUT sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.5u
Cw0 A B 2.0f
Cw1 A GND 5e-15
Cw2 A IN 3.0fF
Cw3 B GND 5.3e-15
Cw4 B IN 3e-15
Cw5 GND IN 7.5e-15
Cw6 IN OUT 1.0f
.ends

.subckt centroid_test DA DB GA GB S B
X0 DA GA S B sg13_lv_nmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=1u l=1u
X1 DB GB S B sg13_lv_nmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=1u l=1u
C0 DA DB 4f
C1 DA S 16f
C2 DB S 12f
C3 DB B 4f
C4 GA GB 1f
C5 GA S 9f
C6 GB S 9.1f
C7 S B 30f
.ends
