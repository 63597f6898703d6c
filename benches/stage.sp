baytrim whole stage: enable, self-calibration, done, then amplification
.include ../circuits/baytrim.spice
.include nextstage.spice

.param vdd=1.2
.param vcmv=0.3
.param period=10u
.param tamp=600u

* gain setting, 4 or 8, and the input step that gives a 0.4 V output step
.param gain=4
.param step={0.4/gain}
vg8 g8 0 {vdd*(gain - 4)/4}

* chop pin, sampled by the logic when en rises
* Chopped, the input holds each level for two periods, so that each level is amplified once
* in each chopper state (vcm, vcm, vcm + step, vcm + step after done), and the run ends
* after those four samples.
.param chop=0
.param hold={1 + chop}
.param tstop={650u - 10u*chop}
vchop chop 0 {vdd*chop}

* supply and bench reference
vsupply vdd 0 {vdd}
iref vdd iref 1u

* enable, common mode and input through 2 kohm
* en starts high, so the operating point has the bias on, and falls at 1 us to reset the
* logic before the enable at 10 us that the figures count from.
ven ens 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 10u 0 10.005u {vdd})
ren ens en 2k
vvcm vcms 0 {vcmv}
rvcm vcms vcm 2k
.param tfirst={tamp + 2.5u + (hold - 1)*period}
.param tspan={hold*period}
vvin vins 0 pwl(0 {vcmv} {tfirst} {vcmv} {tfirst+5n} {vcmv+step}
+ {tfirst+tspan} {vcmv+step} {tfirst+tspan+5n} {vcmv}
+ {tfirst+2*tspan} {vcmv} {tfirst+2*tspan+5n} {vcmv+step}
+ {tfirst+3*tspan} {vcmv+step} {tfirst+3*tspan+5n} {vcmv})
rvin vins vin 2k

* non-overlapping phases, phi2 amplifies first in each period
vphi2 phi2s 0 pulse(0 {vdd} 0.1u 5n 5n 4.79u {period})
rphi2 phi2s phi2 2k
* phi1 is high at t = 0, so the operating point is taken in the reset state, with the
* op-amp's loop closed and the next stage's capacitor tied to vcm.
vphi1 phi1s 0 pwl(0 {vdd} 5n 0 5.1u 0 5.105u {vdd} 9.9u {vdd} 9.905u 0 10.005u 0) r=5n
rphi1 phi1s phi1 2k

xdut vdd 0 iref en g8 chop vin vcm phi1 phi2 out done chs baytrim

* next stage: 1 pF sampled on phi2, reset to vcm on phi1
xnext out vcm phi1 phi2 vdd 0 nextstage
rdone done 0 1g
rchs chs 0 1g

* Charge tolerance 0.1 pC rather than 10 fC, which halves the run. The figures are settled
* values at the ends of phases, and at tt the offset moved by 1 uV and the gain by 1e-5
* against the default.
.option chgtol=1e-13

.tran 0.5u {tstop}

.control
save v(out) v(phi1) v(phi2) v(vin) v(vcm) v(done) v(en) i(vsupply) v(g8) v(chs)
* ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices (the logic here); 3 takes
* 19% fewer iterations, and at tt with chop high the gain moved by 2e-4 and the offsets by
* under 1 uV against 1 (7 moved the gain by 0.26%, so it stays off).
set xtrtol=3
run
set wr_singlescale
set wr_vecnames
wrdata stage.txt v(out) v(phi1) v(phi2) v(vin) v(vcm) v(done) v(en) i(vsupply) v(g8) v(chs)
.endc
.end
