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
* en starts high, so that the operating point has the bias on, and falls at 1 us. The
* bias's power-down switches reset its lines within nanoseconds, so the start-up at 5 us
* starts from the off state.
ven ens 0 pwl(0 {vdd} 1u {vdd} 1.005u 0 5u 0 5.005u {vdd})
ren ens en 2k

* mid code, cal low
vhi hi 0 {vdd}
vlo lo 0 0

* blocks
* The op-amp runs in unity gain into its amplifying-phase load, in chopper state A.
xbias vddbias 0 iref en vbp vbpc vbpd bias
xamp vddamp 0 vcm out out vbp trima trimb lo hi hi lo opamp
xdac vdddac 0 vbpd vbpc lo lo lo lo lo hi lo trima trimb trimdac
xcl out 0 cap_cmim w=28.9u l=28.9u

.control
save vsupply#branch vmbias#branch vmamp#branch vmdac#branch v(en) v(out)
tran 10n 60u 0 20n

* currents that must settle, each block's supply current
* The op-amp's is its tail and second-stage source, the DAC's all 63 units at mid code
* with cal low. Supply meters keep the bench blind to device names, which a drawn block's
* extracted netlist does not share with its schematic.
let bias = abs(vmbias#branch)
let opamp = abs(vmamp#branch)
let dac = abs(vmdac#branch)
let edge = vecmax(v(en))/2
meas tran enable when v(en)=edge rise=1
meas tran bias_final find bias at=59u
meas tran opamp_final find opamp at=59u
meas tran dac_final find dac at=59u

* last exit from the 5% band, each current
let bias_error = abs(bias/bias_final - 1)
let opamp_error = abs(opamp/opamp_final - 1)
let dac_error = abs(dac/dac_final - 1)
meas tran bias_settled when bias_error=0.05 fall=last
meas tran opamp_settled when opamp_error=0.05 fall=last
meas tran dac_settled when dac_error=0.05 fall=last
let settle_us = (bias_settled - enable)*1e6
if (opamp_settled - enable)*1e6 > settle_us
  let settle_us = (opamp_settled - enable)*1e6
end
if (dac_settled - enable)*1e6 > settle_us
  let settle_us = (dac_settled - enable)*1e6
end

* block currents, on and off, bias with the 1 uA reference
* With en low the reference current returns to vdd inside the bias block, so the
* off current is taken at the supply itself.
meas tran supply_off find vsupply#branch at=4u
let bias_ua = bias_final*1e6 + 1
let opamp_ua = opamp_final*1e6
let dac_ua = dac_final*1e6
let off_na = -supply_off*1e9
let unit_na = dac_final*1e9/63
print settle_us bias_ua opamp_ua dac_ua off_na unit_na
let chop_setting = 0
print chop_setting
.endc
.end
