v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-gate comparator} 0 -560 0 0 0.4 0.4 {}
C {iopin.sym} 0 -440 0 1 {name=p1 lab=VOUT}
C {iopin.sym} 0 -400 0 1 {name=p2 lab=VREF}
C {iopin.sym} 0 -360 0 1 {name=p3 lab=VDRV}
C {iopin.sym} 0 -320 0 1 {name=p4 lab=VO}
C {iopin.sym} 0 -280 0 1 {name=p5 lab=DRV}
C {iopin.sym} 0 -240 0 1 {name=p6 lab=GND}
T {VREF stack} 300 -560 0 0 0.3 0.3 {}
N 340 -440 380 -440 {lab=a1}
C {lab_pin.sym} 340 -440 0 0 {name=l_MP1_g sig_type=std_logic lab=a1}
N 420 -440 460 -440 {lab=VREF}
C {lab_pin.sym} 460 -440 0 1 {name=l_MP1_b sig_type=std_logic lab=VREF}
N 420 -500 420 -470 {lab=VREF}
C {lab_pin.sym} 420 -500 0 1 {name=l_MP1_u sig_type=std_logic lab=VREF}
N 420 -410 420 -360 {lab=a1}
N 420 -360 420 -310 {lab=a1}
N 420 -360 460 -360 {lab=a1}
C {lab_pin.sym} 460 -360 0 1 {name=l_MP1_m sig_type=std_logic lab=a1}
N 340 -280 380 -280 {lab=a1}
C {lab_pin.sym} 340 -280 0 0 {name=l_MN1_g sig_type=std_logic lab=a1}
N 420 -280 460 -280 {lab=a3}
C {lab_pin.sym} 460 -280 0 1 {name=l_MN1_b sig_type=std_logic lab=a3}
N 420 -250 420 -200 {lab=a2}
N 420 -200 420 -150 {lab=a2}
N 420 -200 460 -200 {lab=a2}
C {lab_pin.sym} 460 -200 0 1 {name=l_MN1_m sig_type=std_logic lab=a2}
N 340 -120 380 -120 {lab=a2}
C {lab_pin.sym} 340 -120 0 0 {name=l_MN3_g sig_type=std_logic lab=a2}
N 420 -120 460 -120 {lab=a3}
C {lab_pin.sym} 460 -120 0 1 {name=l_MN3_b sig_type=std_logic lab=a3}
N 420 -90 420 -40 {lab=a3}
N 420 -40 420 10 {lab=a3}
N 420 -40 460 -40 {lab=a3}
C {lab_pin.sym} 460 -40 0 1 {name=l_MN3_m sig_type=std_logic lab=a3}
N 340 40 380 40 {lab=a3}
C {lab_pin.sym} 340 40 0 0 {name=l_MN5_g sig_type=std_logic lab=a3}
N 420 40 460 40 {lab=GND}
C {lab_pin.sym} 460 40 0 1 {name=l_MN5_b sig_type=std_logic lab=GND}
N 420 70 420 100 {lab=GND}
C {lab_pin.sym} 420 100 0 1 {name=l_MN5_l sig_type=std_logic lab=GND}
T {VOUT stack} 700 -560 0 0 0.3 0.3 {}
N 740 -440 780 -440 {lab=b1}
C {lab_pin.sym} 740 -440 0 0 {name=l_MP2_g sig_type=std_logic lab=b1}
N 820 -440 860 -440 {lab=VOUT}
C {lab_pin.sym} 860 -440 0 1 {name=l_MP2_b sig_type=std_logic lab=VOUT}
N 820 -500 820 -470 {lab=VOUT}
C {lab_pin.sym} 820 -500 0 1 {name=l_MP2_u sig_type=std_logic lab=VOUT}
N 820 -410 820 -360 {lab=b1}
N 820 -360 820 -310 {lab=b1}
N 820 -360 860 -360 {lab=b1}
C {lab_pin.sym} 860 -360 0 1 {name=l_MP2_m sig_type=std_logic lab=b1}
N 740 -280 780 -280 {lab=b1}
C {lab_pin.sym} 740 -280 0 0 {name=l_MN2_g sig_type=std_logic lab=b1}
N 820 -280 860 -280 {lab=b3}
C {lab_pin.sym} 860 -280 0 1 {name=l_MN2_b sig_type=std_logic lab=b3}
N 820 -250 820 -200 {lab=b2}
N 820 -200 820 -150 {lab=b2}
N 820 -200 860 -200 {lab=b2}
C {lab_pin.sym} 860 -200 0 1 {name=l_MN2_m sig_type=std_logic lab=b2}
N 740 -120 780 -120 {lab=b2}
C {lab_pin.sym} 740 -120 0 0 {name=l_MN4_g sig_type=std_logic lab=b2}
N 820 -120 860 -120 {lab=b3}
C {lab_pin.sym} 860 -120 0 1 {name=l_MN4_b sig_type=std_logic lab=b3}
N 820 -90 820 -40 {lab=b3}
N 820 -40 820 10 {lab=b3}
N 820 -40 860 -40 {lab=b3}
C {lab_pin.sym} 860 -40 0 1 {name=l_MN4_m sig_type=std_logic lab=b3}
N 740 40 780 40 {lab=b3}
C {lab_pin.sym} 740 40 0 0 {name=l_MN8_g sig_type=std_logic lab=b3}
N 820 40 860 40 {lab=GND}
C {lab_pin.sym} 860 40 0 1 {name=l_MN8_b sig_type=std_logic lab=GND}
N 820 70 820 100 {lab=GND}
C {lab_pin.sym} 820 100 0 1 {name=l_MN8_l sig_type=std_logic lab=GND}
T {Output} 1100 -560 0 0 0.3 0.3 {}
N 1140 -440 1180 -440 {lab=b1}
C {lab_pin.sym} 1140 -440 0 0 {name=l_MP4_g sig_type=std_logic lab=b1}
N 1220 -440 1260 -440 {lab=VOUT}
C {lab_pin.sym} 1260 -440 0 1 {name=l_MP4_b sig_type=std_logic lab=VOUT}
N 1220 -500 1220 -470 {lab=VOUT}
C {lab_pin.sym} 1220 -500 0 1 {name=l_MP4_u sig_type=std_logic lab=VOUT}
N 1220 -410 1220 -360 {lab=VO}
N 1220 -360 1220 -310 {lab=VO}
N 1220 -360 1260 -360 {lab=VO}
C {lab_pin.sym} 1260 -360 0 1 {name=l_MP4_m sig_type=std_logic lab=VO}
N 1140 -280 1180 -280 {lab=a3}
C {lab_pin.sym} 1140 -280 0 0 {name=l_MN9_g sig_type=std_logic lab=a3}
N 1220 -280 1260 -280 {lab=GND}
C {lab_pin.sym} 1260 -280 0 1 {name=l_MN9_b sig_type=std_logic lab=GND}
N 1220 -250 1220 -220 {lab=GND}
C {lab_pin.sym} 1220 -220 0 1 {name=l_MN9_l sig_type=std_logic lab=GND}
T {Hysteresis} 1500 -560 0 0 0.3 0.3 {}
N 1540 -440 1580 -440 {lab=a3}
C {lab_pin.sym} 1540 -440 0 0 {name=l_MN7_g sig_type=std_logic lab=a3}
N 1620 -440 1660 -440 {lab=GND}
C {lab_pin.sym} 1660 -440 0 1 {name=l_MN7_b sig_type=std_logic lab=GND}
N 1620 -500 1620 -470 {lab=VO}
C {lab_pin.sym} 1620 -500 0 1 {name=l_MN7_u sig_type=std_logic lab=VO}
N 1620 -410 1620 -360 {lab=h}
N 1620 -360 1620 -310 {lab=h}
N 1620 -360 1660 -360 {lab=h}
C {lab_pin.sym} 1660 -360 0 1 {name=l_MN7_m sig_type=std_logic lab=h}
N 1540 -280 1580 -280 {lab=DRV}
C {lab_pin.sym} 1540 -280 0 0 {name=l_MN6_g sig_type=std_logic lab=DRV}
N 1620 -280 1660 -280 {lab=GND}
C {lab_pin.sym} 1660 -280 0 1 {name=l_MN6_b sig_type=std_logic lab=GND}
N 1620 -250 1620 -220 {lab=GND}
C {lab_pin.sym} 1620 -220 0 1 {name=l_MN6_l sig_type=std_logic lab=GND}
T {Clamp} 1900 -560 0 0 0.3 0.3 {}
N 1940 -440 1980 -440 {lab=VO}
C {lab_pin.sym} 1940 -440 0 0 {name=l_MC1_g sig_type=std_logic lab=VO}
N 2020 -440 2060 -440 {lab=GND}
C {lab_pin.sym} 2060 -440 0 1 {name=l_MC1_b sig_type=std_logic lab=GND}
N 2020 -500 2020 -470 {lab=VO}
C {lab_pin.sym} 2020 -500 0 1 {name=l_MC1_u sig_type=std_logic lab=VO}
N 2020 -410 2020 -360 {lab=c1}
N 2020 -360 2020 -310 {lab=c1}
N 2020 -360 2060 -360 {lab=c1}
C {lab_pin.sym} 2060 -360 0 1 {name=l_MC1_m sig_type=std_logic lab=c1}
N 1940 -280 1980 -280 {lab=c1}
C {lab_pin.sym} 1940 -280 0 0 {name=l_MC2_g sig_type=std_logic lab=c1}
N 2020 -280 2060 -280 {lab=GND}
C {lab_pin.sym} 2060 -280 0 1 {name=l_MC2_b sig_type=std_logic lab=GND}
N 2020 -250 2020 -200 {lab=c2}
N 2020 -200 2020 -150 {lab=c2}
N 2020 -200 2060 -200 {lab=c2}
C {lab_pin.sym} 2060 -200 0 1 {name=l_MC2_m sig_type=std_logic lab=c2}
N 1940 -120 1980 -120 {lab=c2}
C {lab_pin.sym} 1940 -120 0 0 {name=l_MC3_g sig_type=std_logic lab=c2}
N 2020 -120 2060 -120 {lab=GND}
C {lab_pin.sym} 2060 -120 0 1 {name=l_MC3_b sig_type=std_logic lab=GND}
N 2020 -90 2020 -60 {lab=GND}
C {lab_pin.sym} 2020 -60 0 1 {name=l_MC3_l sig_type=std_logic lab=GND}
T {Driver} 2300 -560 0 0 0.3 0.3 {}
N 2340 -440 2380 -440 {lab=VO}
C {lab_pin.sym} 2340 -440 0 0 {name=l_MPD_g sig_type=std_logic lab=VO}
N 2420 -440 2460 -440 {lab=VDRV}
C {lab_pin.sym} 2460 -440 0 1 {name=l_MPD_b sig_type=std_logic lab=VDRV}
N 2420 -500 2420 -470 {lab=VDRV}
C {lab_pin.sym} 2420 -500 0 1 {name=l_MPD_u sig_type=std_logic lab=VDRV}
N 2420 -410 2420 -360 {lab=DRV}
N 2420 -360 2420 -310 {lab=DRV}
N 2420 -360 2460 -360 {lab=DRV}
C {lab_pin.sym} 2460 -360 0 1 {name=l_MPD_m sig_type=std_logic lab=DRV}
N 2340 -280 2380 -280 {lab=VO}
C {lab_pin.sym} 2340 -280 0 0 {name=l_MND_g sig_type=std_logic lab=VO}
N 2420 -280 2460 -280 {lab=GND}
C {lab_pin.sym} 2460 -280 0 1 {name=l_MND_b sig_type=std_logic lab=GND}
N 2420 -250 2420 -220 {lab=GND}
C {lab_pin.sym} 2420 -220 0 1 {name=l_MND_l sig_type=std_logic lab=GND}
T {Dummies of the matched rows} 300 300 0 0 0.3 0.3 {}
N 340 420 380 420 {lab=VOUT}
C {lab_pin.sym} 340 420 0 0 {name=l_MD1_g sig_type=std_logic lab=VOUT}
N 420 420 460 420 {lab=VOUT}
C {lab_pin.sym} 460 420 0 1 {name=l_MD1_b sig_type=std_logic lab=VOUT}
N 420 360 420 390 {lab=VOUT}
C {lab_pin.sym} 420 360 0 1 {name=l_MD1_u sig_type=std_logic lab=VOUT}
N 420 450 420 480 {lab=VOUT}
C {lab_pin.sym} 420 480 0 1 {name=l_MD1_l sig_type=std_logic lab=VOUT}
N 640 420 680 420 {lab=VREF}
C {lab_pin.sym} 640 420 0 0 {name=l_MD2_g sig_type=std_logic lab=VREF}
N 720 420 760 420 {lab=VREF}
C {lab_pin.sym} 760 420 0 1 {name=l_MD2_b sig_type=std_logic lab=VREF}
N 720 360 720 390 {lab=VREF}
C {lab_pin.sym} 720 360 0 1 {name=l_MD2_u sig_type=std_logic lab=VREF}
N 720 450 720 480 {lab=VREF}
C {lab_pin.sym} 720 480 0 1 {name=l_MD2_l sig_type=std_logic lab=VREF}
N 940 420 980 420 {lab=a3}
C {lab_pin.sym} 940 420 0 0 {name=l_MD3_g sig_type=std_logic lab=a3}
N 1020 420 1060 420 {lab=a3}
C {lab_pin.sym} 1060 420 0 1 {name=l_MD3_b sig_type=std_logic lab=a3}
N 1020 360 1020 390 {lab=a3}
C {lab_pin.sym} 1020 360 0 1 {name=l_MD3_u sig_type=std_logic lab=a3}
N 1020 450 1020 480 {lab=a3}
C {lab_pin.sym} 1020 480 0 1 {name=l_MD3_l sig_type=std_logic lab=a3}
N 1240 420 1280 420 {lab=b3}
C {lab_pin.sym} 1240 420 0 0 {name=l_MD4_g sig_type=std_logic lab=b3}
N 1320 420 1360 420 {lab=b3}
C {lab_pin.sym} 1360 420 0 1 {name=l_MD4_b sig_type=std_logic lab=b3}
N 1320 360 1320 390 {lab=b3}
C {lab_pin.sym} 1320 360 0 1 {name=l_MD4_u sig_type=std_logic lab=b3}
N 1320 450 1320 480 {lab=b3}
C {lab_pin.sym} 1320 480 0 1 {name=l_MD4_l sig_type=std_logic lab=b3}
N 1540 420 1580 420 {lab=GND}
C {lab_pin.sym} 1540 420 0 0 {name=l_MD5_g sig_type=std_logic lab=GND}
N 1620 420 1660 420 {lab=GND}
C {lab_pin.sym} 1660 420 0 1 {name=l_MD5_b sig_type=std_logic lab=GND}
N 1620 360 1620 390 {lab=GND}
C {lab_pin.sym} 1620 360 0 1 {name=l_MD5_u sig_type=std_logic lab=GND}
N 1620 450 1620 480 {lab=GND}
C {lab_pin.sym} 1620 480 0 1 {name=l_MD5_l sig_type=std_logic lab=GND}
N 1840 420 1880 420 {lab=GND}
C {lab_pin.sym} 1840 420 0 0 {name=l_MD6_g sig_type=std_logic lab=GND}
N 1920 420 1960 420 {lab=GND}
C {lab_pin.sym} 1960 420 0 1 {name=l_MD6_b sig_type=std_logic lab=GND}
N 1920 360 1920 390 {lab=GND}
C {lab_pin.sym} 1920 360 0 1 {name=l_MD6_u sig_type=std_logic lab=GND}
N 1920 450 1920 480 {lab=GND}
C {lab_pin.sym} 1920 480 0 1 {name=l_MD6_l sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -440 0 0 {name=MP1
l=80u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -280 0 0 {name=MN1
l=0.35u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MN3
l=0.35u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 40 0 0 {name=MN5
l=80u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -440 0 0 {name=MP2
l=80u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -280 0 0 {name=MN2
l=0.35u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -120 0 0 {name=MN4
l=0.35u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 40 0 0 {name=MN8
l=80u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -440 0 0 {name=MP4
l=80u
w=1.2u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -280 0 0 {name=MN9
l=80u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -280 0 0 {name=MN6
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -440 0 0 {name=MN7
l=80u
w=0.9u
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -440 0 0 {name=MC1
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -280 0 0 {name=MC2
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -120 0 0 {name=MC3
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -440 0 0 {name=MPD
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -280 0 0 {name=MND
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 420 0 0 {name=MD1
l=1u
w=1.8u
ng=6
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 420 0 0 {name=MD2
l=1u
w=0.6u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 420 0 0 {name=MD3
l=0.35u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 420 0 0 {name=MD4
l=0.35u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 420 0 0 {name=MD5
l=1u
w=1.2u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 420 0 0 {name=MD6
l=1u
w=1.2u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
