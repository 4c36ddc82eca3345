** Two lv devices with unequal stress, listed in both orders
.subckt big_first VINP VINN OUT GND
XBIG NA NB GND GND sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XSMALL NC GND GND GND sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends

.subckt big_last VINP VINN OUT GND
XSMALL NC GND GND GND sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XBIG NA NB GND GND sg13_lv_nmos w=1u l=0.5u ng=1 m=1
.ends
