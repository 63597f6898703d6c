baytrim stage settling: 0.4 V output steps at mid code
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.include ../circuits/trimdac.spice
.include ../circuits/network.spice

.param period=10u
.param vcmv=0.3

* supply, reference and common mode
vsupply vdd 0 {vdd}
iref vdd iref 1u
ven en 0 {vdd}
vvcm vcms 0 {vcmv}
rvcm vcms vcm 2k

* input through 2 kohm
* vin moves in the middle of each amplifying phase. It is vcm + 0.1 V on the
* sampling phases that end at 20, 40 and 60 us, so the amplifying phases that
* start at 20.1, 40.1 and 60.1 us each carry a 0.3 V to 0.7 V step.
vvin vins 0 pwl(0 {vcmv} 12.5u {vcmv} 12.505u {vcmv+0.1}
+ 22.5u {vcmv+0.1} 22.505u {vcmv} 32.5u {vcmv} 32.505u {vcmv+0.1}
+ 42.5u {vcmv+0.1} 42.505u {vcmv} 52.5u {vcmv} 52.505u {vcmv+0.1}
+ 62.5u {vcmv+0.1} 62.505u {vcmv})
rvin vins vin 2k

* non-overlapping phases through 2 kohm, phi2 first
vphi2 phi2s 0 pulse(0 {vdd} 0.1u 5n 5n 4.79u {period})
rphi2 phi2s phi2 2k
vphi2b phi2bs 0 pulse({vdd} 0 0.1u 5n 5n 4.79u {period})
rphi2b phi2bs phi2b 2k
vphi1 phi1s 0 pulse(0 {vdd} 5.1u 5n 5n 4.79u {period})
rphi1 phi1s phi1 2k

* mid code, cal and zero low
vhi hi 0 {vdd}
vlo lo 0 0

* the stage
xbias vdd 0 iref en vbp vbpc vbpd bias
xamp vdd 0 inp inn out vbp trima trimb opamp
xdac vdd 0 vbpd vbpc lo lo lo lo lo hi lo trima trimb trimdac
xnet vdd 0 vin vcm phi1 phi2 lo lo inp inn out network

* routing between blocks
xwinn inn 0 cparasitic c=3f
xwinp inp 0 cparasitic c=3f
xwout out 0 cparasitic c=10f
xwtrima trima 0 cparasitic c=2f
xwtrimb trimb 0 cparasitic c=2f

* next stage: 1 pF sampling capacitor behind its own CMOS switch, closed on phi2
xnsn out phi2 load 0 sg13_lv_nmos w=1.5u l=0.13u
xnsp out phi2b load vdd sg13_lv_pmos w=1.5u l=0.13u
xcload load 0 cap_cmim w=25.8u l=25.8u

* At t=0 both phases are low, so the summing node and the top plates float. The shunt
* gives them a DC path; 1 Tohm is negligible against every switch and device.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save v(out) v(phi2) v(vin)
tran 5n 65u 0 5n
wrdata settle.txt v(out) v(phi2) v(vin)

* worst 0.1% and 1% settling over the three steps, from phi2 crossing vdd/2
let settle_meas_us = 0
let settle_1pct_meas_us = 0
let edge = vecmax(v(phi2))/2
foreach start 20 40 60
  let t0 = $start*1e-6
  let tend = t0 + 4.75e-6
  meas tran begin when v(phi2)=edge rise=1 from=$&t0
  meas tran final find v(out) at=$&tend
  let error = abs(v(out) - final)
  meas tran last01 when error=0.4m fall=last from=$&t0 to=$&tend
  meas tran last1 when error=4m fall=last from=$&t0 to=$&tend
  if (last01 - begin)*1e6 > settle_meas_us
    let settle_meas_us = (last01 - begin)*1e6
  end
  if (last1 - begin)*1e6 > settle_1pct_meas_us
    let settle_1pct_meas_us = (last1 - begin)*1e6
  end
end
print settle_meas_us settle_1pct_meas_us
.endc
.end
