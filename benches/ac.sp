baytrim op-amp open-loop gain and loop stability in both phases
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.include ../circuits/trimdac.spice
.include ../circuits/network.spice

* supplies and reference
vsupply vdd 0 {vdd}
iref vdd iref 1u
ven en 0 {vdd}
vvcm vcm 0 0.3
xbias vdd 0 iref en vbp vbpc vbpd bias

* mid code, cal low
vhi hi 0 {vdd}
vlo lo 0 0

.include nextstage.spice

* open loop, output held at 0.7 V
* The servo sets the inverting input through a huge inductor, so at every measured
* frequency the op-amp runs open loop, driven on inn, with its amplifying-phase load.
xamp1 vdd 0 inp1 inn1 out1 vbp tra1 trb1 opamp
xdac1 vdd 0 vbpd vbpc lo lo lo lo lo hi lo tra1 trb1 trimdac
xnet1 vdd 0 vcm vcm lo hi lo lo inp1 innx out1 network
xload1 out1 vcm lo hi vdd 0 nextstage
vdrive inn1 innx dc 0 ac 1
lservo1 innx fb1 1e12
cground innx 0 1
efb1 fb1 0 vol='v(out1) - 0.4'

* amplifying loop, broken at the op-amp's inverting input
xamp2 vdd 0 inp2 inn2 out2 vbp tra2 trb2 opamp
xdac2 vdd 0 vbpd vbpc lo lo lo lo lo hi lo tra2 trb2 trimdac
xnet2 vdd 0 vcm vcm lo hi lo lo inp2 sum2 out2 network
xload2 out2 vcm lo hi vdd 0 nextstage
vinject2 inn2 sum2 dc 0 ac 1
lservo2 sum2 fb2 1e12
efb2 fb2 0 vol='v(out2) - 0.4'

* reset loop, unity gain through the network's closed switch
xamp3 vdd 0 inp3 inn3 out3 vbp tra3 trb3 opamp
xdac3 vdd 0 vbpd vbpc lo lo lo lo lo hi lo tra3 trb3 trimdac
xnet3 vdd 0 vcm vcm hi lo lo lo inp3 sum3 out3 network
* the next stage resets its capacitor to vcm while this one resets
xload3 out3 vcm hi lo vdd 0 nextstage
vinject3 inn3 sum3 dc 0 ac 1

* The unity-gain reset loop needs more operating-point iterations at the cold corners.
.option itl1=1000
.nodeset v(out1)=0.7 v(out2)=0.7 v(out3)=0.3 v(innx)=0.3 v(sum2)=0.3 v(sum3)=0.3
.nodeset v(vbp)={vdd-0.4} v(vbpc)={vdd-0.51} v(vbpd)={vdd-0.32}

.control
op

* saturation margins at 0.7 V out
* The bottom halves of the self-cascode load and second stage (m3b, m4b, m6b) run
* below saturation by design, so their margins print negative.
let margin_m1_mv = 1000*@n.xamp1.xm1.nsg13_lv_pmos[vsat]
let margin_m2_mv = 1000*@n.xamp1.xm2.nsg13_lv_pmos[vsat]
let margin_m3_mv = 1000*@n.xamp1.xm3.nsg13_lv_nmos[vsat]
let margin_m3b_mv = 1000*@n.xamp1.xm3b.nsg13_lv_nmos[vsat]
let margin_m4_mv = 1000*@n.xamp1.xm4.nsg13_lv_nmos[vsat]
let margin_m4b_mv = 1000*@n.xamp1.xm4b.nsg13_lv_nmos[vsat]
let margin_m5_mv = 1000*@n.xamp1.xm5.nsg13_lv_pmos[vsat]
let margin_m6_mv = 1000*@n.xamp1.xm6.nsg13_lv_nmos[vsat]
let margin_m6b_mv = 1000*@n.xamp1.xm6b.nsg13_lv_nmos[vsat]
let margin_m7_mv = 1000*@n.xamp1.xm7.nsg13_lv_pmos[vsat]
* bias block: the input mirror and the op-amp line's bottom devices, and the DAC line's cascode
let margin_bias_ni_mv = 1000*@n.xbias.xni.nsg13_lv_nmos[vsat]
let margin_bias_nop_mv = 1000*@n.xbias.xnop.nsg13_lv_nmos[vsat]
let margin_bias_pdc_mv = 1000*@n.xbias.xpdc.nsg13_lv_pmos[vsat]
let gm1_us = 1e6*@n.xamp1.xm2.nsg13_lv_pmos[gm]
* second-stage transconductance of the self-cascode pair, gate to drain current
let gm6t = @n.xamp1.xm6.nsg13_lv_nmos[gm]
let gms6t = gm6t + @n.xamp1.xm6.nsg13_lv_nmos[gmb] + @n.xamp1.xm6.nsg13_lv_nmos[gds]
let gm6b = @n.xamp1.xm6b.nsg13_lv_nmos[gm]
let gds6b = @n.xamp1.xm6b.nsg13_lv_nmos[gds]
let gm6_us = 1e6*(gm6b*gms6t + gds6b*gm6t)/(gms6t + gds6b)
let out_dc_v = v(out1)
let opamp_ua = 1e6*abs(@n.xamp1.xm5.nsg13_lv_pmos[ids] + @n.xamp1.xm7.nsg13_lv_pmos[ids])
print margin_m1_mv margin_m2_mv margin_m3_mv margin_m3b_mv margin_m4_mv margin_m4b_mv margin_m5_mv margin_m6_mv margin_m6b_mv margin_m7_mv
print margin_bias_ni_mv margin_bias_nop_mv margin_bias_pdc_mv
print gm1_us gm6_us out_dc_v opamp_ua

ac dec 20 1 1g

* open-loop gain and unity-gain frequency
let gain = v(out1)/v(inn1)
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=1
meas ac ugf when gain_db=0 fall=1
let ugf_mhz = ugf/1e6

* amplifying loop
let loop2 = -v(sum2)/v(inn2)
let loop2_db = db(loop2)
let loop2_ph = 180/pi*cph(loop2)
meas ac cross2 when loop2_db=0 fall=1
meas ac phase2 find loop2_ph at=cross2
let pm_amplify_deg = 180 + phase2
* static gain error of the closed loop, 1/(1 + A0 beta)
* The summing node floats, so below a few tens of hertz the loop gain falls with the
* 1 Tohm shunt on it. beta is read at 1 kHz as the loop gain over the open-loop gain of
* the same op-amp and load, where the capacitors alone set it, and A0 at 1 Hz.
let loop2_mag = mag(loop2)
let gain_mag = mag(gain)
meas ac loop2_1k find loop2_mag at=1k
meas ac gain_1k find gain_mag at=1k
let beta = loop2_1k/gain_1k
let gain_error_pct = 100/(1 + 10^(dc_gain_db/20)*beta)

* reset loop
let loop3 = -v(sum3)/v(inn3)
let loop3_db = db(loop3)
let loop3_ph = 180/pi*cph(loop3)
meas ac cross3 when loop3_db=0 fall=1
meas ac phase3 find loop3_ph at=cross3
let pm_reset_deg = 180 + phase3

* damping of the amplifying loop
* zeta of the two-pole loop with the same phase margin: r = tan(pm) is the second
* pole over the crossover, and zeta = sqrt(r / sqrt(1 + 1/r^2)) / 2. The Cf feedforward
* can lift the margin past 90 degrees, where the fit has no answer, so the margin is
* capped at 89 degrees and such a loop prints as 3.8, well overdamped.
let margin = pm_amplify_deg
if margin > 89
  let margin = 89
end
let ratio = tan(margin*pi/180)
let damping = sqrt(ratio/sqrt(1 + 1/ratio^2))/2

print ugf_mhz pm_amplify_deg pm_reset_deg damping beta gain_error_pct
.endc
.end
