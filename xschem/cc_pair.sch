v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled rectifier stage pair} 0 -290 0 0 0.4 0.4 {}
T {Substrate tie} 40 290 0 0 0.25 0.25 {}
N 0 -220 220 -220 {lab=OUT}
N 220 -220 580 -220 {lab=OUT}
N 220 -220 220 -200 {lab=OUT}
N 220 -200 220 -180 {lab=OUT}
N 220 -200 230 -200 {lab=OUT}
N 230 -200 230 -150 {lab=OUT}
N 220 -150 230 -150 {lab=OUT}
N 580 -220 580 -200 {lab=OUT}
N 580 -200 580 -180 {lab=OUT}
N 570 -200 580 -200 {lab=OUT}
N 570 -200 570 -150 {lab=OUT}
N 570 -150 580 -150 {lab=OUT}
N 0 220 220 220 {lab=IN}
N 220 220 580 220 {lab=IN}
N 220 200 220 220 {lab=IN}
N 220 180 220 200 {lab=IN}
N 220 200 230 200 {lab=IN}
N 230 150 230 200 {lab=IN}
N 220 150 230 150 {lab=IN}
N 580 200 580 220 {lab=IN}
N 580 180 580 200 {lab=IN}
N 570 200 580 200 {lab=IN}
N 570 150 570 200 {lab=IN}
N 570 150 580 150 {lab=IN}
N 220 -120 220 0 {lab=A}
N 220 0 220 120 {lab=A}
N 220 0 260 0 {lab=A}
N 620 -150 660 -150 {lab=A}
N 660 -150 660 0 {lab=A}
N 660 0 660 150 {lab=A}
N 620 150 660 150 {lab=A}
N 660 0 760 0 {lab=A}
N 580 -120 580 0 {lab=B}
N 580 0 580 120 {lab=B}
N 540 0 580 0 {lab=B}
N 140 -150 180 -150 {lab=B}
N 140 -150 140 0 {lab=B}
N 140 0 140 150 {lab=B}
N 140 150 180 150 {lab=B}
N 0 0 140 0 {lab=B}
C {iopin.sym} 0 220 0 1 {name=p1 lab=IN}
C {iopin.sym} 0 -220 0 1 {name=p2 lab=OUT}
C {iopin.sym} 760 0 0 0 {name=p3 lab=A}
C {iopin.sym} 0 0 0 1 {name=p4 lab=B}
C {iopin.sym} 0 300 0 1 {name=p5 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -150 0 0 {name=MP1
l=0.5u
w=20u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 1 {name=MP2
l=0.5u
w=20u
ng=20
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MN1
l=0.5u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 1 {name=MN2
l=0.5u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 0 0 1 {name=p6 sig_type=std_logic lab=A}
C {lab_pin.sym} 540 0 0 0 {name=p7 sig_type=std_logic lab=B}
