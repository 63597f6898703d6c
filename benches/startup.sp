baytrim bias start-up after enable, with the op-amp and trim DAC as loads
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.include ../circuits/trimdac.spice

* supplies, one meter a block
vsupply vdd 0 {vdd}
vmbias vdd vddbias 0
vmamp vdd vddamp 0
vmdac vdd vdddac 0
iref vdd iref 1u
vvcm vcm 0 0.3

* enable at 5 us through 2 kohm, 5 ns edge
ven ens 0 pwl(0 0 5u 0 5.005u {vdd})
ren ens en 2k

* mid code, cal low
vhi hi 0 {vdd}
vlo lo 0 0

* blocks
* The op-amp runs in unity gain into its amplifying-phase load.
xbias vddbias 0 iref en vbp vbpc vbpd bias
xamp vddamp 0 vcm out out vbp trima trimb opamp
xdac vdddac 0 vbpd vbpc lo lo lo lo lo hi lo trima trimb trimdac
xcl out 0 cap_cmim w=28.9u l=28.9u

.control
save vsupply#branch vmbias#branch vmamp#branch vmdac#branch v(en) v(out)
save @n.xamp.xm5.nsg13_lv_pmos[ids] @n.xamp.xm7.nsg13_lv_pmos[ids] @n.xdac.xu0.nsg13_lv_pmos[ids]
tran 10n 60u 0 20n

* currents that must settle
let tail = abs(@n.xamp.xm5.nsg13_lv_pmos[ids])
let source = abs(@n.xamp.xm7.nsg13_lv_pmos[ids])
let unit = abs(@n.xdac.xu0.nsg13_lv_pmos[ids])
let edge = vecmax(v(en))/2
meas tran enable when v(en)=edge rise=1
meas tran tail_final find tail at=59u
meas tran source_final find source at=59u
meas tran unit_final find unit at=59u

* last exit from the 5% band, each current
let tail_error = abs(tail/tail_final - 1)
let source_error = abs(source/source_final - 1)
let unit_error = abs(unit/unit_final - 1)
meas tran tail_settled when tail_error=0.05 fall=last
meas tran source_settled when source_error=0.05 fall=last
meas tran unit_settled when unit_error=0.05 fall=last
let settle_us = (tail_settled - enable)*1e6
if (source_settled - enable)*1e6 > settle_us
  let settle_us = (source_settled - enable)*1e6
end
if (unit_settled - enable)*1e6 > settle_us
  let settle_us = (unit_settled - enable)*1e6
end

* block currents, on and off, bias with the 1 uA reference
meas tran bias_on find vmbias#branch at=59u
meas tran amp_on find vmamp#branch at=59u
meas tran dac_on find vmdac#branch at=59u
* With en low the reference current returns to vdd inside the bias block, so the
* off current is taken at the supply itself.
meas tran supply_off find vsupply#branch at=4u
let bias_ua = bias_on*1e6 + 1
let opamp_ua = amp_on*1e6
let dac_ua = dac_on*1e6
let off_na = -supply_off*1e9
let unit_na = unit_final*1e9
print settle_us bias_ua opamp_ua dac_ua off_na unit_na
.endc
.end
