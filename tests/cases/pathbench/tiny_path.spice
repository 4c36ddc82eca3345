** Tiny path for the path bench run: one cross-coupled stage, two coupling capacitors
.subckt tiny_path VINP VINN OUT GND
*.PININFO VINP:B VINN:B OUT:B GND:B
XMP1 A B OUT OUT sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMP2 B A OUT OUT sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XMN1 A B GND GND sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XMN2 B A GND GND sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XCA A VINP cap_cmim w=10u l=10u m=1
XCB B VINN cap_cmim w=10u l=10u m=1
.ends
