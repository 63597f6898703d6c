baytrim whole stage: enable, self-calibration, done, then amplification
.include ../circuits/baytrim.spice

.param vdd=1.2
.param vcmv=0.3
.param period=10u
.param tamp=650u

* supply and bench reference
vsupply vdd 0 {vdd}
iref vdd iref 1u

* enable, common mode and input through 2 kohm
ven ens 0 pwl(0 0 10u 0 10.005u {vdd})
ren ens en 2k
vvcm vcms 0 {vcmv}
rvcm vcms vcm 2k
vvin vins 0 pwl(0 {vcmv} {tamp+2.5u} {vcmv} {tamp+2.505u} {vcmv+0.1}
+ {tamp+12.5u} {vcmv+0.1} {tamp+12.505u} {vcmv}
+ {tamp+22.5u} {vcmv} {tamp+22.505u} {vcmv+0.1}
+ {tamp+32.5u} {vcmv+0.1} {tamp+32.505u} {vcmv})
rvin vins vin 2k

* non-overlapping phases, phi2 amplifies first in each period
vphi2 phi2s 0 pulse(0 {vdd} 0.1u 5n 5n 4.79u {period})
rphi2 phi2s phi2 2k
vphi2b phi2bs 0 pulse({vdd} 0 0.1u 5n 5n 4.79u {period})
rphi2b phi2bs phi2b 2k
vphi1 phi1s 0 pulse(0 {vdd} 5.1u 5n 5n 4.79u {period})
rphi1 phi1s phi1 2k

xdut vdd 0 iref en vin vcm phi1 phi2 out done baytrim

* next stage: 1 pF sampled on phi2 and reset to vcm on phi1
xnsn out phi2 next 0 sg13_lv_nmos w=1u l=0.13u
xnsp out phi2b next vdd sg13_lv_pmos w=2u l=0.13u
xnsr next phi1 vcm 0 sg13_lv_nmos w=1u l=0.13u
xcnext next 0 cap_cmim w=25.82u l=25.82u
rdone done 0 1g

.control
save v(out) v(phi1) v(phi2) v(vin) v(vcm) v(done) v(en) i(vsupply)
tran 0.5u 700u
set wr_singlescale
set wr_vecnames
wrdata stage.txt v(out) v(phi1) v(phi2) v(vin) v(vcm) v(done) v(en) i(vsupply)
.endc
.end
