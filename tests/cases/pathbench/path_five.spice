** Five-stage path for the path bench deck tests, as the schematic netlister writes a path
.subckt path_five VINP VINN OUT GND
*.PININFO VINP:B VINN:B OUT:B GND:B
x1 GND S1 A1 B1 GND path_five_stage
XCS1 S1 GND cap_cmim w=10u l=10u m=1
XCA1 A1 VINP cap_cmim w=9u l=9u m=1
XCB1 B1 VINN cap_cmim w=9u l=9u m=1
x2 S1 S2 A2 B2 GND path_five_stage
XCS2 S2 S1 cap_cmim w=10u l=10u m=1
XCA2 A2 VINP cap_cmim w=9u l=9u m=1
XCB2 B2 VINN cap_cmim w=9u l=9u m=1
x3 S2 S3 A3 B3 GND path_five_stage
XCS3 S3 S2 cap_cmim w=10u l=10u m=1
XCA3 A3 VINP cap_cmim w=9u l=9u m=1
XCB3 B3 VINN cap_cmim w=9u l=9u m=1
x4 S3 S4 A4 B4 GND path_five_stage
XCS4 S4 S3 cap_cmim w=10u l=10u m=1
XCA4 A4 VINP cap_cmim w=9u l=9u m=1
XCB4 B4 VINN cap_cmim w=9u l=9u m=1
x5 S4 OUT A5 B5 GND path_five_stage
XCS5 OUT S4 cap_cmim w=10u l=10u m=1
XCA5 A5 VINP cap_cmim w=9u l=9u m=1
XCB5 B5 VINN cap_cmim w=9u l=9u m=1
.ends

.subckt path_five_stage IN OUT A B GND
*.PININFO IN:B OUT:B A:B B:B GND:B
XMP1 A B OUT OUT sg13_lv_pmos w=4u l=0.5u ng=4 m=1
XMP2 B A OUT OUT sg13_lv_pmos w=4u l=0.5u ng=4 m=1
XMN1 A B IN IN sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XMN2 B A IN IN sg13_lv_nmos w=2u l=0.5u ng=2 m=1
.ends
