v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nMOS in an isolated PWell} 0 -190 0 0 0.4 0.4 {}
T {NWell ring and buried layer} 40 190 0 0 0.25 0.25 {}
T {Substrate tie} 40 250 0 0 0.25 0.25 {}
N 220 -120 420 -120 {lab=D}
N 220 -120 220 -30 {lab=D}
N 0 0 180 0 {lab=G}
N 220 30 220 120 {lab=S}
N 220 120 420 120 {lab=S}
N 220 0 230 0 {lab=PW}
N 230 -60 230 0 {lab=PW}
N 230 -60 420 -60 {lab=PW}
C {iopin.sym} 420 -120 0 0 {name=p1 lab=D}
C {iopin.sym} 0 0 0 1 {name=p2 lab=G}
C {iopin.sym} 420 120 0 0 {name=p3 lab=S}
C {iopin.sym} 420 -60 0 0 {name=p4 lab=PW}
C {iopin.sym} 0 200 0 1 {name=p5 lab=NR}
C {iopin.sym} 0 260 0 1 {name=p6 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
