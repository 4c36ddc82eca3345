* Antenna, matching and sensitivity equations as AC circuits at 900 MHz
.param freq=900e6 omega={2*3.141592653589793*freq}
.param rant=50 pav={1e-3*pwr(10,-1.54)} vant={sqrt(8*rant*pav)}

* matched load, equation (1)
Vmatched src1 0 dc 0 ac {vant}
Rant1 src1 load {rant}
Rload load 0 {rant}

* L-match up to 300 mV across Rp, equation (2)
.param vin=0.3 quality={sqrt(pwr(2*vin/vant,2)-1)} rp={rant*(1+quality*quality)}
Vboost src2 0 dc 0 ac {vant}
Rant2 src2 mid {rant}
Lmatch mid boosted {quality*rant/omega}
Cmatch boosted 0 {quality/(omega*rp)}
Rpar boosted 0 {rp}

* series-resonated rectifier model 18 - j190 Ohm, equation (3)
.param rrec=18 xrec=190 crec={1/(omega*xrec)}
Vsense src3 0 dc 0 ac {vant}
Rant3 src3 tuned {rant}
Lseries tuned rec {1/(omega*omega*crec)}
Rrec rec top {rrec}
Crec top 0 {crec}

.control
ac lin 1 900meg 900meg
let load_v = mag(v(load))
let boosted_v = mag(v(boosted))
let top_v = mag(v(top))
echo "load_v = $&load_v"
echo "boosted_v = $&boosted_v"
echo "top_v = $&top_v"
.endc
.end
