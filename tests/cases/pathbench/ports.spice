** Path ports for the bench net tests: in order, reordered, one missing and one extra
.subckt in_order VINP VINN OUT GND
XC1 VINP OUT cap_cmim w=10u l=10u m=1
.ends

.subckt reordered OUT GND VINN VINP
XC1 VINP OUT cap_cmim w=10u l=10u m=1
.ends

.subckt no_vinn VINP OUT GND
XC1 VINP OUT cap_cmim w=10u l=10u m=1
.ends

.subckt extra_port VINP VINN OUT GND VG
XC1 VINP OUT cap_cmim w=10u l=10u m=1
.ends
