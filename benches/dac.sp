baytrim trim DAC range as op-amp input offset at codes 0, 32 and 63
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.include ../circuits/trimdac.spice

.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0

* supplies and reference
vsupply vdd 0 {vdd}
iref vdd iref 1u
ven en 0 {vdd}
vvcm vcms 0 0.3
rvcm vcms inp 2k
xbias vdd 0 iref en vbp vbpc vbpd bias

* code bits, cal low
vforce0 d0 0 {c0*vdd}
vforce1 d1 0 {c1*vdd}
vforce2 d2 0 {c2*vdd}
vforce3 d3 0 {c3*vdd}
vforce4 d4 0 {c4*vdd}
vforce5 d5 0 {c5*vdd}
vcal dcal 0 0

* op-amp in unity gain, gain 4 and chopper state A
xamp vdd 0 inp out out vbp trima trimb 0 vdd vdd 0 opamp
xdac vdd 0 vbpd vbpc d0 d1 d2 d3 d4 d5 dcal trima trimb trimdac

.control
save v(out) v(inp)

* Each op starts a new plot, so every offset is kept in a variable.
* code 0
op
let offset = 1000*(v(out) - v(inp))
set offset_code0 = "$&offset"

* code 32
alterparam c5=1
reset
op
let offset = 1000*(v(out) - v(inp))
set offset_code32 = "$&offset"

* code 63
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=1
reset
op
let offset = 1000*(v(out) - v(inp))
set offset_code63 = "$&offset"

* trim ranges either side of mid code
let offset_code0_mv = $offset_code0
let offset_code32_mv = $offset_code32
let offset_code63_mv = $offset_code63
let range_up_mv = offset_code0_mv - offset_code32_mv
let range_down_mv = offset_code32_mv - offset_code63_mv
let range_mv = range_up_mv
if range_down_mv < range_mv
  let range_mv = range_down_mv
end
print offset_code0_mv offset_code32_mv offset_code63_mv
print range_up_mv range_down_mv range_mv
let chop_setting = 0
print chop_setting
.endc
.end
