v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 7 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VOUT dir=inout}
T {VOUT} -75 -46 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VREF dir=inout}
T {VREF} -75 -6 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VDRV dir=inout}
T {VDRV} -75 34 0 0 0.2 0.2 {}
L 7 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VO dir=inout}
T {VO} 75 -46 0 1 0.2 0.2 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=DRV dir=inout}
T {DRV} 75 -6 0 1 0.2 0.2 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=GND dir=inout}
T {GND} 75 34 0 1 0.2 0.2 {}
T {@symname} -70 -105 0 0 0.25 0.25 {}
T {@name} -70 85 0 0 0.25 0.25 {}
