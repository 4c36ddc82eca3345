** Two-stage path for the netlist reader tests
.subckt stage IN OUT A B GND
*.PININFO IN:B OUT:B A:B B:B GND:B
XMP1 A B OUT OUT sg13_lv_pmos w=2u l=0.5u ng=2 m=1
XMP2 B A OUT OUT sg13_lv_pmos w=2u l=0.5u ng=2 m=1
XMN1 A B IN IN sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMN2 B A mid IN sg13_lv_nmos w=1u l=0.5u ng=1 m=1
R1 mid IN 1k
XC1 OUT IN cap_cmim w=7.0e-6 l=7.0e-6 m=1
.ends

.subckt path_lp VINP VINN OUT GND VG
*.PININFO VINP:B VINN:B OUT:B GND:B VG:I
X1 GND S1 NA1 NB1 GND stage
X2 S1 OUT NA2 NB2 GND stage
C1 VINP NA1 1p
C2 VINN NB1 1p
C3 VINP NA2 1p
C4 VINN NB2 1p
XS3 OUT VG S1 GND sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
