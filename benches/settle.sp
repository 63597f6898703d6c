baytrim stage settling: 0.4 V output steps at mid code
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.include ../circuits/trimdac.spice
.include ../circuits/phases.spice
.include ../circuits/network.spice
.include nextstage.spice

.param period=10u
.param vcmv=0.3

* gain setting, 4 or 8, and the input step that gives a 0.4 V output step
.param gain=4
.param step={0.4/gain}

* chopper state, 0 (state A) or 1 (state B), held
.param chop=0

* supply, reference and common mode
vsupply vdd 0 {vdd}
iref vdd iref 1u
* The operating point is taken with the bias on and the op-amp closed by the reset
* switch (phi1 high at t = 0), the one state in which it converges at every corner.
ven ens 0 {vdd}
ren ens en 2k
vvcm vcms 0 {vcmv}
rvcm vcms vcm 2k

* input through 2 kohm
* vin moves in the middle of each amplifying phase. It is vcm + step on the
* sampling phases that end at 20, 40 and 60 us, so the amplifying phases that
* start at 20.1, 40.1 and 60.1 us each carry a 0.3 V to 0.7 V step.
vvin vins 0 pwl(0 {vcmv} 12.5u {vcmv} 12.505u {vcmv+step}
+ 22.5u {vcmv+step} 22.505u {vcmv} 32.5u {vcmv} 32.505u {vcmv+step}
+ 42.5u {vcmv+step} 42.505u {vcmv} 52.5u {vcmv} 52.505u {vcmv+step}
+ 62.5u {vcmv+step} 62.505u {vcmv})
rvin vins vin 2k

* non-overlapping phases through 2 kohm, phi2 first
vphi2 phi2s 0 pulse(0 {vdd} 0.1u 5n 5n 4.79u {period})
rphi2 phi2s phi2 2k
vphi1 phi1s 0 pwl(0 {vdd} 5n 0 5.1u 0 5.105u {vdd} 9.9u {vdd} 9.905u 0 10.005u 0) r=5n
rphi1 phi1s phi1 2k

* mid code, cal and zero low
vhi hi 0 {vdd}
vlo lo 0 0
vg8 g8 0 {vdd*(gain - 4)/4}
vchs chs 0 {vdd*chop}

* the stage
xbias vdd 0 iref en vbp vbpc vbpd bias
xamp vdd 0 inp inn out vbp trima trimb g8 g8b cha chb opamp
xdac vdd 0 vbpd vbpc lo lo lo lo lo hi lo trima trimb trimdac
xphases vdd 0 phi1 phi2 lo lo g8 chs sample sampleb hold holdb park parkb join joinb
+ resetn resetp tie fbout fboutb fbvcm fbvcmb g8b cha chb phases
xnet vdd 0 vin vcm inp inn out sample sampleb hold holdb park parkb join joinb
+ resetn resetp tie fbout fboutb fbvcm fbvcmb network

* routing between blocks
xwinn inn 0 cparasitic c=3f
xwinp inp 0 cparasitic c=3f
xwout out 0 cparasitic c=10f
xwtrima trima 0 cparasitic c=2f
xwtrimb trimb 0 cparasitic c=2f

* next stage: 1 pF sampled on phi2, reset to vcm on phi1
xnext out vcm phi1 phi2 vdd 0 nextstage

.control
set wr_singlescale
set wr_vecnames
save v(out) v(phi2) v(vin)
tran 5n 65u 0 5n
wrdata settle.txt v(out) v(phi2) v(vin)
.endc
.end
