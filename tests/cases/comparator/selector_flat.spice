* selector stand-in: extracted path_ref and the reference comparator in one flat cell
.subckt selector VINP VINN VOUT VREF VO DRV VDRV GND
X0 xref_s4 xref_b4 xref_a4 xref_s4 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X1 VREF xref_a5 xref_b5 VREF sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X2 xref_a1 xref_b1 xref_s1 xref_s1 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X3 xref_b3 xref_a3 xref_s2 xref_s2 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X4 xref_s4 xref_b4 xref_a4 xref_s4 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X5 xref_b2 xref_a2 xref_s1 xref_s1 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X6 xref_s2 xref_a2 xref_b2 xref_s2 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X7 xref_s2 xref_b2 xref_a2 xref_s2 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X8 xref_s3 xref_a4 xref_b4 xref_s3 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X9 xref_s3 xref_a3 xref_b3 xref_s3 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X10 xref_b5 xref_a5 VREF VREF sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X11 xref_s1 xref_a1 xref_b1 xref_s1 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X12 xref_s1 xref_b1 xref_a1 xref_s1 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X13 xref_s3 xref_b4 xref_a4 xref_s3 sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X14 xref_a5 VINP cap_cmim l=18.205u w=18.205u
X15 xref_s4 xref_a4 xref_b4 xref_s4 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X16 xref_s4 xref_b5 xref_a5 xref_s4 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X17 xref_b2 VINN cap_cmim l=18.205u w=18.205u
X18 xref_a4 xref_b4 xref_s3 xref_s3 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X19 xref_b3 xref_a3 xref_s3 xref_s3 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X20 xref_a2 xref_b2 xref_s1 xref_s1 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X21 xref_a2 xref_b2 xref_s2 xref_s2 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X22 xref_a5 xref_b5 VREF VREF sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X23 xref_b4 xref_a4 xref_s4 xref_s4 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X24 xref_b1 xref_a1 xref_s1 xref_s1 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X25 xref_a4 xref_b4 xref_s3 xref_s3 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X26 GND xref_b1 xref_a1 GND sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X27 xref_a3 xref_b3 xref_s3 xref_s3 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X28 xref_b5 xref_a5 VREF VREF sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X29 xref_s2 xref_b3 xref_a3 xref_s2 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X30 VREF xref_a5 xref_b5 VREF sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X31 xref_b4 xref_a4 xref_s3 xref_s3 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X32 xref_b2 xref_a2 xref_s2 xref_s2 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X33 xref_a4 xref_b4 xref_s4 xref_s4 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X34 xref_s1 xref_a1 xref_b1 xref_s1 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X35 xref_b5 VINN cap_cmim l=18.205u w=18.205u
X36 VREF xref_s4 cap_cmim l=19.945u w=19.945u
X37 xref_b5 xref_a5 xref_s4 xref_s4 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X38 xref_a2 xref_b2 xref_s2 xref_s2 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X39 xref_a3 VINP cap_cmim l=18.205u w=18.205u
X40 xref_b3 xref_a3 xref_s3 xref_s3 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X41 xref_a1 xref_b1 xref_s1 xref_s1 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X42 xref_s3 xref_a3 xref_b3 xref_s3 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X43 VREF xref_b5 xref_a5 VREF sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X44 xref_b4 xref_a4 xref_s4 xref_s4 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X45 VREF xref_a5 xref_b5 VREF sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X46 xref_s4 xref_a4 xref_b4 xref_s4 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X47 xref_s1 xref_a2 xref_b2 xref_s1 sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X48 xref_b1 xref_a1 xref_s1 xref_s1 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X49 xref_s2 xref_a2 xref_b2 xref_s2 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X50 xref_s2 xref_b2 xref_a2 xref_s2 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X51 VREF xref_b5 xref_a5 VREF sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X52 xref_s1 xref_b2 xref_a2 xref_s1 sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X53 xref_b3 xref_a3 xref_s2 xref_s2 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X54 xref_s3 xref_b3 xref_a3 xref_s3 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X55 xref_a1 xref_b1 xref_s1 xref_s1 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X56 xref_b1 xref_a1 xref_s1 xref_s1 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X57 xref_s3 xref_a3 xref_b3 xref_s3 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X58 xref_a5 xref_b5 VREF VREF sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X59 xref_s4 xref_b4 xref_a4 xref_s4 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X60 xref_s3 xref_b3 xref_a3 xref_s3 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X61 xref_s4 xref_a5 xref_b5 xref_s4 sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X62 xref_s4 xref_a4 xref_b4 xref_s4 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X63 xref_b3 VINN cap_cmim l=18.205u w=18.205u
X64 GND xref_a1 xref_b1 GND sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X65 xref_s1 xref_b2 xref_a2 xref_s1 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X66 xref_b2 xref_a2 xref_s2 xref_s2 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X67 xref_a5 xref_b5 VREF VREF sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X68 xref_s4 xref_b4 xref_a4 xref_s4 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X69 xref_s3 xref_b4 xref_a4 xref_s3 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X70 xref_a3 xref_b3 xref_s3 xref_s3 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X71 xref_b1 VINN cap_cmim l=18.205u w=18.205u
X72 xref_a4 VINP cap_cmim l=18.205u w=18.205u
X73 xref_s1 xref_b1 xref_a1 xref_s1 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X74 xref_s1 xref_a1 xref_b1 xref_s1 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X75 xref_b1 xref_a1 GND GND sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X76 xref_a4 xref_b4 xref_s4 xref_s4 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X77 GND xref_a1 xref_b1 GND sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X78 xref_b5 xref_a5 VREF VREF sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X79 xref_s1 xref_b1 xref_a1 xref_s1 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X80 xref_a3 xref_b3 xref_s3 xref_s3 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X81 xref_s4 xref_a5 xref_b5 xref_s4 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X82 xref_a2 xref_b2 xref_s1 xref_s1 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X83 xref_s2 xref_a2 xref_b2 xref_s2 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X84 xref_s2 xref_a3 xref_b3 xref_s2 sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X85 VREF xref_a5 xref_b5 VREF sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X86 xref_a1 xref_b1 GND GND sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X87 xref_s1 GND cap_cmim l=19.945u w=19.945u
X88 xref_s4 xref_b5 xref_a5 xref_s4 sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X89 xref_a4 xref_b4 xref_s4 xref_s4 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X90 xref_b5 xref_a5 VREF VREF sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X91 xref_a2 xref_b2 xref_s2 xref_s2 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X92 xref_b3 xref_a3 xref_s3 xref_s3 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X93 xref_s1 xref_a1 xref_b1 xref_s1 sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X94 xref_s1 xref_b1 xref_a1 xref_s1 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X95 GND xref_b1 xref_a1 GND sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X96 xref_a5 xref_b5 xref_s4 xref_s4 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X97 xref_a1 VINP cap_cmim l=18.205u w=18.205u
X98 xref_b4 xref_a4 xref_s3 xref_s3 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X99 xref_b4 xref_a4 xref_s4 xref_s4 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X100 xref_s3 xref_a3 xref_b3 xref_s3 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X101 xref_b2 xref_a2 xref_s2 xref_s2 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X102 xref_s2 xref_a3 xref_b3 xref_s2 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X103 xref_b3 xref_a3 xref_s3 xref_s3 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X104 xref_a5 xref_b5 VREF VREF sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X105 xref_b4 VINN cap_cmim l=18.205u w=18.205u
X106 xref_s4 xref_s3 cap_cmim l=19.945u w=19.945u
X107 xref_b2 xref_a2 xref_s1 xref_s1 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X108 xref_s4 xref_a4 xref_b4 xref_s4 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X109 xref_a5 xref_b5 xref_s4 xref_s4 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X110 xref_a2 xref_b2 xref_s2 xref_s2 sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X111 xref_s2 xref_b3 xref_a3 xref_s2 sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X112 xref_b4 xref_a4 xref_s4 xref_s4 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X113 xref_a1 xref_b1 GND GND sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X114 xref_a1 xref_b1 xref_s1 xref_s1 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X115 xref_b2 xref_a2 xref_s2 xref_s2 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X116 xref_s2 xref_s1 cap_cmim l=19.945u w=19.945u
X117 xref_s3 xref_s2 cap_cmim l=19.945u w=19.945u
X118 VREF xref_b5 xref_a5 VREF sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X119 xref_a3 xref_b3 xref_s2 xref_s2 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X120 xref_a3 xref_b3 xref_s3 xref_s3 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X121 xref_b5 xref_a5 xref_s4 xref_s4 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X122 VREF xref_b5 xref_a5 VREF sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X123 xref_a4 xref_b4 xref_s4 xref_s4 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X124 xref_s1 xref_a2 xref_b2 xref_s1 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X125 xref_b1 xref_a1 GND GND sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X126 xref_s2 xref_b2 xref_a2 xref_s2 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X127 xref_a3 xref_b3 xref_s2 xref_s2 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X128 xref_s2 xref_a2 xref_b2 xref_s2 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X129 xref_s3 xref_b3 xref_a3 xref_s3 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X130 xref_s3 xref_a4 xref_b4 xref_s3 sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X131 xref_a2 VINP cap_cmim l=18.205u w=18.205u
X132 xref_b1 xref_a1 xref_s1 xref_s1 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X133 xref_s2 xref_b2 xref_a2 xref_s2 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X134 xref_s3 xref_b3 xref_a3 xref_s3 sg13_lv_pmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
Cw0 GND VREF 4.55696e-15
Cw1 GND VINN 2.28728e-14
Cw2 GND VINP 2.28724e-14
Cw3 GND xref_a1 8.02611e-15
Cw4 GND xref_a2 3.48528e-15
Cw5 GND xref_a3 3.46221e-15
Cw6 GND xref_a4 3.46221e-15
Cw7 GND xref_a5 3.47246e-15
Cw8 GND xref_b1 8.16248e-15
Cw9 GND xref_b2 3.46695e-15
Cw10 GND xref_b3 3.44437e-15
Cw11 GND xref_b4 3.44437e-15
Cw12 GND xref_b5 3.45462e-15
Cw13 GND xref_s1 1.39012e-14
Cw14 GND xref_s2 5.74094e-15
Cw15 GND xref_s3 5.72573e-15
Cw16 GND xref_s4 5.53345e-15
Cw17 VREF VINN 3.86e-17
Cw18 VREF VINP 3.866e-17
Cw19 VREF xref_a5 4.97322e-15
Cw20 VREF xref_b5 4.85461e-15
Cw21 VREF xref_s3 1.521e-17
Cw22 VREF xref_s4 8.12503e-15
Cw23 VINN xref_a1 1.01e-17
Cw24 VINN xref_a2 1.01e-17
Cw25 VINN xref_a3 1.01e-17
Cw26 VINN xref_a4 1.01e-17
Cw27 VINN xref_a5 1.01e-17
Cw28 VINN xref_b1 5.7133e-16
Cw29 VINN xref_b2 5.7993e-16
Cw30 VINN xref_b3 5.7993e-16
Cw31 VINN xref_b4 5.7993e-16
Cw32 VINN xref_b5 5.7133e-16
Cw33 VINN xref_s1 4.8021e-16
Cw34 VINN xref_s2 4.8021e-16
Cw35 VINN xref_s3 4.8021e-16
Cw36 VINN xref_s4 4.8021e-16
Cw37 VINP xref_a1 5.7133e-16
Cw38 VINP xref_a2 5.7993e-16
Cw39 VINP xref_a3 5.7993e-16
Cw40 VINP xref_a4 5.7993e-16
Cw41 VINP xref_a5 5.7133e-16
Cw42 VINP xref_b1 1.012e-17
Cw43 VINP xref_b2 1.012e-17
Cw44 VINP xref_b3 1.012e-17
Cw45 VINP xref_b4 1.012e-17
Cw46 VINP xref_b5 1.012e-17
Cw47 VINP xref_s1 4.7929e-16
Cw48 VINP xref_s2 4.7929e-16
Cw49 VINP xref_s3 4.7929e-16
Cw50 VINP xref_s4 4.7929e-16
Cw51 xref_a1 xref_b1 8.74425e-15
Cw52 xref_a1 xref_s1 4.97322e-15
Cw53 xref_a2 xref_b2 8.74425e-15
Cw54 xref_a2 xref_s1 4.54997e-15
Cw55 xref_a2 xref_s2 4.97322e-15
Cw56 xref_a3 xref_b3 8.74425e-15
Cw57 xref_a3 xref_s1 2.306e-17
Cw58 xref_a3 xref_s2 4.54997e-15
Cw59 xref_a3 xref_s3 4.97322e-15
Cw60 xref_a4 xref_b4 8.74425e-15
Cw61 xref_a4 xref_s2 2.306e-17
Cw62 xref_a4 xref_s3 4.54997e-15
Cw63 xref_a4 xref_s4 4.97322e-15
Cw64 xref_a5 xref_b5 8.74425e-15
Cw65 xref_a5 xref_s3 2.306e-17
Cw66 xref_a5 xref_s4 4.54997e-15
Cw67 xref_b1 xref_s1 4.85461e-15
Cw68 xref_b2 xref_s1 4.70403e-15
Cw69 xref_b2 xref_s2 4.85461e-15
Cw70 xref_b3 xref_s1 2.258e-17
Cw71 xref_b3 xref_s2 4.70403e-15
Cw72 xref_b3 xref_s3 4.85461e-15
Cw73 xref_b4 xref_s2 2.258e-17
Cw74 xref_b4 xref_s3 4.70403e-15
Cw75 xref_b4 xref_s4 4.85461e-15
Cw76 xref_b5 xref_s3 2.258e-17
Cw77 xref_b5 xref_s4 4.70403e-15
Cw78 xref_s1 xref_s2 8.12609e-15
Cw79 xref_s1 xref_s3 1.521e-17
Cw80 xref_s2 xref_s3 8.12609e-15
Cw81 xref_s2 xref_s4 1.521e-17
Cw82 xref_s3 xref_s4 8.12609e-15
XMP1 xcomp_a1 xcomp_a1 VREF VREF sg13_hv_pmos w=0.3u l=80u ng=1 m=1
XMN1 xcomp_a1 xcomp_a1 xcomp_a2 xcomp_a3 sg13_lv_nmos w=1u l=0.35u ng=1 m=1
XMN3 xcomp_a2 xcomp_a2 xcomp_a3 xcomp_a3 sg13_lv_nmos w=1u l=0.35u ng=1 m=1
XMN5 xcomp_a3 xcomp_a3 GND GND sg13_hv_nmos w=0.3u l=80u ng=1 m=1
XMP2 xcomp_b1 xcomp_b1 VOUT VOUT sg13_hv_pmos w=0.3u l=80u ng=1 m=1
XMN2 xcomp_b1 xcomp_b1 xcomp_b2 xcomp_b3 sg13_lv_nmos w=1u l=0.35u ng=1 m=1
XMN4 xcomp_b2 xcomp_b2 xcomp_b3 xcomp_b3 sg13_lv_nmos w=1u l=0.35u ng=1 m=1
XMN8 xcomp_b3 xcomp_b3 GND GND sg13_hv_nmos w=0.3u l=80u ng=1 m=1
XMP4 VO xcomp_b1 VOUT VOUT sg13_hv_pmos w=1.2u l=80u ng=4 m=1
XMN9 VO xcomp_a3 GND GND sg13_hv_nmos w=0.3u l=80u ng=1 m=1
XMN6 xcomp_h DRV GND GND sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XMN7 VO xcomp_a3 xcomp_h GND sg13_hv_nmos w=0.9u l=80u ng=3 m=1
XMC1 VO VO xcomp_c1 GND sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XMC2 xcomp_c1 xcomp_c1 xcomp_c2 GND sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XMC3 xcomp_c2 xcomp_c2 GND GND sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XMPD DRV VO VDRV VDRV sg13_hv_pmos w=0.3u l=3u ng=1 m=1
XMND DRV VO GND GND sg13_hv_nmos w=3u l=0.45u ng=1 m=1
.ends selector
