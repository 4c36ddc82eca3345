* selector stand-in with the REF path and the comparator as instances, as a schematic netlist has them
.subckt selector VINP VINN VOUT VREF VO DRV VDRV GND
xref VINP VINN VREF GND path_ref
xcomp VOUT VREF VDRV VO DRV GND comparator
.ends

.subckt path_ref VINP VINN OUT GND
x1 GND S1 A1 B1 GND path_ref_stage
XCS1 S1 GND cap_cmim w=19.945u l=19.945u m=1
XCA1_1 A1 VINP cap_cmim w=18.205u l=18.205u m=1
XCB1_1 B1 VINN cap_cmim w=18.205u l=18.205u m=1
x2 S1 S2 A2 B2 GND path_ref_stage
XCS2 S2 S1 cap_cmim w=19.945u l=19.945u m=1
XCA2_1 A2 VINP cap_cmim w=18.205u l=18.205u m=1
XCB2_1 B2 VINN cap_cmim w=18.205u l=18.205u m=1
x3 S2 S3 A3 B3 GND path_ref_stage
XCS3 S3 S2 cap_cmim w=19.945u l=19.945u m=1
XCA3_1 A3 VINP cap_cmim w=18.205u l=18.205u m=1
XCB3_1 B3 VINN cap_cmim w=18.205u l=18.205u m=1
x4 S3 S4 A4 B4 GND path_ref_stage
XCS4 S4 S3 cap_cmim w=19.945u l=19.945u m=1
XCA4_1 A4 VINP cap_cmim w=18.205u l=18.205u m=1
XCB4_1 B4 VINN cap_cmim w=18.205u l=18.205u m=1
x5 S4 OUT A5 B5 GND path_ref_stage
XCS5 OUT S4 cap_cmim w=19.945u l=19.945u m=1
XCA5_1 A5 VINP cap_cmim w=18.205u l=18.205u m=1
XCB5_1 B5 VINN cap_cmim w=18.205u l=18.205u m=1
.ends
.subckt path_ref_stage IN OUT A B GND
XMP1 A B OUT OUT sg13_lv_pmos w=8u l=1u ng=8 m=1
XMP2 B A OUT OUT sg13_lv_pmos w=8u l=1u ng=8 m=1
XMN1 A B IN IN sg13_lv_nmos w=4u l=1u ng=4 m=1
XMN2 B A IN IN sg13_lv_nmos w=4u l=1u ng=4 m=1
.ends

.subckt comparator VOUT VREF VDRV VO DRV GND
XMP1 a1 a1 VREF VREF sg13_hv_pmos w=0.3u l=80u ng=1 m=1
XMN1 a1 a1 a2 a3 sg13_lv_nmos w=1u l=0.35u ng=1 m=1
XMN3 a2 a2 a3 a3 sg13_lv_nmos w=1u l=0.35u ng=1 m=1
XMN5 a3 a3 GND GND sg13_hv_nmos w=0.3u l=80u ng=1 m=1
XMP2 b1 b1 VOUT VOUT sg13_hv_pmos w=0.3u l=80u ng=1 m=1
XMN2 b1 b1 b2 b3 sg13_lv_nmos w=1u l=0.35u ng=1 m=1
XMN4 b2 b2 b3 b3 sg13_lv_nmos w=1u l=0.35u ng=1 m=1
XMN8 b3 b3 GND GND sg13_hv_nmos w=0.3u l=80u ng=1 m=1
XMP4 VO b1 VOUT VOUT sg13_hv_pmos w=1.2u l=80u ng=4 m=1
XMN9 VO a3 GND GND sg13_hv_nmos w=0.3u l=80u ng=1 m=1
XMN6 h DRV GND GND sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN7 VO a3 h GND sg13_hv_nmos w=0.9u l=80u ng=3 m=1
XMC1 VO VO c1 GND sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XMC2 c1 c1 c2 GND sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XMC3 c2 c2 GND GND sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XMPD DRV VO VDRV VDRV sg13_hv_pmos w=0.3u l=3u ng=1 m=1
XMND DRV VO GND GND sg13_hv_nmos w=3u l=0.45u ng=1 m=1
.ends
