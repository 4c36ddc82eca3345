v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {REF path and comparator} 0 -250 0 0 0.4 0.4 {}
N 0 -40 200 -40 {lab=VINP}
N 0 40 200 40 {lab=VINN}
N 400 -40 550 -40 {lab=VREF}
N 550 -120 550 -40 {lab=VREF}
N 550 -40 550 0 {lab=VREF}
N 550 0 700 0 {lab=VREF}
N 620 -40 700 -40 {lab=VOUT}
N 620 40 700 40 {lab=VDRV}
N 900 -40 1000 -40 {lab=VO}
N 900 0 1000 0 {lab=DRV}
N 400 40 450 40 {lab=GND}
N 450 40 450 120 {lab=GND}
N 450 120 450 200 {lab=GND}
N 450 120 950 120 {lab=GND}
N 950 40 950 120 {lab=GND}
N 900 40 950 40 {lab=GND}
C {iopin.sym} 0 -40 0 1 {name=p1 lab=VINP}
C {iopin.sym} 0 40 0 1 {name=p2 lab=VINN}
C {iopin.sym} 620 -40 0 1 {name=p3 lab=VOUT}
C {iopin.sym} 550 -120 3 0 {name=p4 lab=VREF}
C {iopin.sym} 1000 -40 0 0 {name=p5 lab=VO}
C {iopin.sym} 1000 0 0 0 {name=p6 lab=DRV}
C {iopin.sym} 620 40 0 1 {name=p7 lab=VDRV}
C {iopin.sym} 450 200 1 0 {name=p8 lab=GND}
C {path_ref.sym} 300 0 0 0 {name=x1}
C {comparator.sym} 800 0 0 0 {name=x2}
