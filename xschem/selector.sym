v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VINP dir=inout}
T {VINP} -75 -66 0 0 0.2 0.2 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VINN dir=inout}
T {VINN} -75 -26 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VOUT dir=inout}
T {VOUT} -75 14 0 0 0.2 0.2 {}
L 7 80 -60 100 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VREF dir=inout}
T {VREF} 75 -66 0 1 0.2 0.2 {}
L 7 80 -20 100 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VO dir=inout}
T {VO} 75 -26 0 1 0.2 0.2 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=DRV dir=inout}
T {DRV} 75 14 0 1 0.2 0.2 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VDRV dir=inout}
T {VDRV} -75 54 0 0 0.2 0.2 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=GND dir=inout}
T {GND} 75 54 0 1 0.2 0.2 {}
T {@symname} -70 -125 0 0 0.25 0.25 {}
T {@name} -70 105 0 0 0.25 0.25 {}
