baytrim gain network charge ratio in gain 4
.include ../circuits/network.spice

* the stage's own levels: 0.1 V in and 0.4 V out about vcm
.param vcmv=0.3
.param step=0.1
.param swing=0.4

* supply, common mode, input and output
* inn is held by an ideal source, so every charge that reaches the summing node
* passes through vinn.
vsupply vdd 0 {vdd}
vvcm vcms 0 {vcmv}
rvcm vcms vcm 2k
vvin vins 0 {vcmv + step}
rvin vins vin 2k
vinn inn 0 {vcmv}
vout outs 0 pwl(0 {vcmv} 6.5u {vcmv} 6.505u {vcmv + swing})
rout outs out 2k

* charge meter: vinn's current integrated on 1 pF, 1 V per pC
* The simulator integrates it with the same formula as the network's capacitors, so
* the charge is exact where a measure's own integral of the current spikes is not.
fcharge 0 charge vinn 1
ccharge charge 0 1p
.ic v(charge)=0

* switch drives through 2 kohm, sampling at t = 0
* The top plate is parked first, then the bottom plate opens, then Cs is turned
* over onto inn, as the phases block orders them.
vpark parks 0 pwl(0 {vdd} 1u {vdd} 1.005u 0)
rpark parks park 2k
vparkb parkbs 0 pwl(0 0 1u 0 1.005u {vdd})
rparkb parkbs parkb 2k
vsample samples 0 pwl(0 {vdd} 1.5u {vdd} 1.505u 0)
rsample samples sample 2k
vsampleb samplebs 0 pwl(0 0 1.5u 0 1.505u {vdd})
rsampleb samplebs sampleb 2k
vhold holds 0 pwl(0 0 2u 0 2.005u {vdd})
rhold holds hold 2k
vholdb holdbs 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rholdb holdbs holdb 2k
vjoin joins 0 pwl(0 0 2u 0 2.005u {vdd})
rjoin joins join 2k
vjoinb joinbs 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
rjoinb joinbs joinb 2k

* reset and tie open, gain 4 gates
vhi his 0 {vdd}
vlo los 0 0
rresetn los resetn 2k
rresetp his resetp 2k
rtie los tie 2k
rfbout his fbout 2k
rfboutb los fboutb 2k
rfbvcm los fbvcm 2k
rfbvcmb his fbvcmb 2k

xnet vdd 0 vin vcm inp inn out sample sampleb hold holdb park parkb join joinb
+ resetn resetp tie fbout fboutb fbvcm fbvcmb network

.control
save v(charge) v(vin) v(vcm) v(out)
tran 1n 11u 0 2n

* levels and charges
* Every measure starts from a value that none can take, so one that finds nothing
* is reported instead of leaving a stale number behind.
let input_level = 1e30
let common_mode = 1e30
let output_before = 1e30
let output_after = 1e30
let charge_sampling = 1e30
let charge_held = 1e30
let charge_stepped = 1e30
meas tran input_level find v(vin) at=1.4u
meas tran common_mode find v(vcm) at=1.4u
meas tran charge_sampling find v(charge) at=1.9u
meas tran charge_held find v(charge) at=6.4u
meas tran output_before find v(out) at=6.4u
meas tran charge_stepped find v(charge) at=10.9u
meas tran output_after find v(out) at=10.9u
let found = 1
if input_level = 1e30
  echo Error: ratio: the measure input_level found nothing
  let found = 0
end
if common_mode = 1e30
  echo Error: ratio: the measure common_mode found nothing
  let found = 0
end
if output_before = 1e30
  echo Error: ratio: the measure output_before found nothing
  let found = 0
end
if output_after = 1e30
  echo Error: ratio: the measure output_after found nothing
  let found = 0
end
if charge_sampling = 1e30
  echo Error: ratio: the measure charge_sampling found nothing
  let found = 0
end
if charge_held = 1e30
  echo Error: ratio: the measure charge_held found nothing
  let found = 0
end
if charge_stepped = 1e30
  echo Error: ratio: the measure charge_stepped found nothing
  let found = 0
end

* gain: charge per volt that Cs gives up over charge per volt that Cf takes
* The two charges flow in opposite directions, so a network wired the wrong way
* round prints a negative gain.
if found = 1
  let sampled_fc = (charge_held - charge_sampling)*1000
  let feedback_fc = (charge_stepped - charge_held)*1000
  let gain = -(sampled_fc/(input_level - common_mode))/(feedback_fc/(output_after - output_before))
  print sampled_fc feedback_fc
  print gain
end
.endc
.end
