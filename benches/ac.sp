baytrim op-amp open-loop gain and loop stability in both phases
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.include ../circuits/trimdac.spice
.include ../circuits/phases.spice
.include ../circuits/network.spice
.include nextstage.spice

* injection levels, one of the two on in each ac run
.param vac=1 iac=0

* gain setting, 4 or 8
.param gain=4

* chopper state, 0 (state A) or 1 (state B), held
.param chop=0

* supply, common mode, mid code with cal low
vsupply vdd 0 {vdd}
vvcm vcm 0 0.3
ven en 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vg8 g8 0 {vdd*(gain - 4)/4}
vchs chs 0 {vdd*chop}

* Each copy has its own bias block, so the signal injected into one copy can't reach
* another through the shared gate lines.

* open loop, output held at 0.7 V, the top of the output range
* The servo sets the inverting input through a huge inductor, so at every measured
* frequency the op-amp runs open loop, driven on inn, with its amplifying-phase load.
* This copy's operating point is the one that the probes read.
iref1 vdd iref1 1u
xbias1 vdd 0 iref1 en vbp1 vbpc1 vbpd1 bias
xamp1 vdd 0 inp1 inn1 out1 vbp1 tra1 trb1 g8 g8b1 cha1 chb1 opamp
xdac1 vdd 0 vbpd1 vbpc1 lo lo lo lo lo hi lo tra1 trb1 trimdac
xphases1 vdd 0 lo hi lo lo g8 chs sample1 sampleb1 hold1 holdb1 park1 parkb1 join1 joinb1
+ resetn1 resetp1 tie1 fbout1 fboutb1 fbvcm1 fbvcmb1 g8b1 cha1 chb1 phases
xnet1 vdd 0 vcm vcm inp1 innx out1 sample1 sampleb1 hold1 holdb1 park1 parkb1 join1 joinb1
+ resetn1 resetp1 tie1 fbout1 fboutb1 fbvcm1 fbvcmb1 network
xload1 out1 vcm lo hi vdd 0 nextstage
vdrive inn1 innx dc 0 ac 1
lservo1 innx fb1 1e12
cground innx 0 1
efb1 fb1 0 vol='v(out1) - 0.4'

* open loop at 0.5 V and at 0.3 V, the reset level and the bottom of the output range
* The second stage's top device has the least drain voltage at 0.3 V out, so the gain is
* held at every level and the devices are probed at 0.3 V too.
iref4 vdd iref4 1u
xbias4 vdd 0 iref4 en vbp4 vbpc4 vbpd4 bias
xamp4 vdd 0 inp4 inn4 out4 vbp4 tra4 trb4 g8 g8b4 cha4 chb4 opamp
xdac4 vdd 0 vbpd4 vbpc4 lo lo lo lo lo hi lo tra4 trb4 trimdac
xphases4 vdd 0 lo hi lo lo g8 chs sample4 sampleb4 hold4 holdb4 park4 parkb4 join4 joinb4
+ resetn4 resetp4 tie4 fbout4 fboutb4 fbvcm4 fbvcmb4 g8b4 cha4 chb4 phases
xnet4 vdd 0 vcm vcm inp4 innx4 out4 sample4 sampleb4 hold4 holdb4 park4 parkb4 join4 joinb4
+ resetn4 resetp4 tie4 fbout4 fboutb4 fbvcm4 fbvcmb4 network
xload4 out4 vcm lo hi vdd 0 nextstage
vdrive4 inn4 innx4 dc 0 ac 1
lservo4 innx4 fb4 1e12
cground4 innx4 0 1
efb4 fb4 0 vol='v(out4) - 0.2'

iref5 vdd iref5 1u
xbias5 vdd 0 iref5 en vbp5 vbpc5 vbpd5 bias
xamp5 vdd 0 inp5 inn5 out5 vbp5 tra5 trb5 g8 g8b5 cha5 chb5 opamp
xdac5 vdd 0 vbpd5 vbpc5 lo lo lo lo lo hi lo tra5 trb5 trimdac
xphases5 vdd 0 lo hi lo lo g8 chs sample5 sampleb5 hold5 holdb5 park5 parkb5 join5 joinb5
+ resetn5 resetp5 tie5 fbout5 fboutb5 fbvcm5 fbvcmb5 g8b5 cha5 chb5 phases
xnet5 vdd 0 vcm vcm inp5 innx5 out5 sample5 sampleb5 hold5 holdb5 park5 parkb5 join5 joinb5
+ resetn5 resetp5 tie5 fbout5 fboutb5 fbvcm5 fbvcmb5 network
xload5 out5 vcm lo hi vdd 0 nextstage
vdrive5 inn5 innx5 dc 0 ac 1
lservo5 innx5 fb5 1e12
cground5 innx5 0 1
efb5 fb5 0 vol='v(out5)'

* amplifying loop, broken at the op-amp's inverting input
* Middlebrook's double injection: a series voltage and a shunt current at the same break,
* one at a time, hold for any ratio of the impedances on the two sides.
iref2 vdd iref2 1u
xbias2 vdd 0 iref2 en vbp2 vbpc2 vbpd2 bias
xamp2 vdd 0 inp2 inn2 out2 vbp2 tra2 trb2 g8 g8b2 cha2 chb2 opamp
xdac2 vdd 0 vbpd2 vbpc2 lo lo lo lo lo hi lo tra2 trb2 trimdac
xphases2 vdd 0 lo hi lo lo g8 chs sample2 sampleb2 hold2 holdb2 park2 parkb2 join2 joinb2
+ resetn2 resetp2 tie2 fbout2 fboutb2 fbvcm2 fbvcmb2 g8b2 cha2 chb2 phases
xnet2 vdd 0 vcm vcm inp2 sum2 out2 sample2 sampleb2 hold2 holdb2 park2 parkb2 join2 joinb2
+ resetn2 resetp2 tie2 fbout2 fboutb2 fbvcm2 fbvcmb2 network
xload2 out2 vcm lo hi vdd 0 nextstage
vinject2 inn2 sum2 dc 0 ac {vac}
iinject2 0 sum2 dc 0 ac {iac}
lservo2 sum2 fb2 1e12
efb2 fb2 0 vol='v(out2) - 0.4'

* reset loop, unity gain through the network's closed switch
iref3 vdd iref3 1u
xbias3 vdd 0 iref3 en vbp3 vbpc3 vbpd3 bias
xamp3 vdd 0 inp3 inn3 out3 vbp3 tra3 trb3 g8 g8b3 cha3 chb3 opamp
xdac3 vdd 0 vbpd3 vbpc3 lo lo lo lo lo hi lo tra3 trb3 trimdac
xphases3 vdd 0 hi lo lo lo g8 chs sample3 sampleb3 hold3 holdb3 park3 parkb3 join3 joinb3
+ resetn3 resetp3 tie3 fbout3 fboutb3 fbvcm3 fbvcmb3 g8b3 cha3 chb3 phases
xnet3 vdd 0 vcm vcm inp3 sum3 out3 sample3 sampleb3 hold3 holdb3 park3 parkb3 join3 joinb3
+ resetn3 resetp3 tie3 fbout3 fboutb3 fbvcm3 fbvcmb3 network
* the next stage resets its capacitor to vcm while this one resets
xload3 out3 vcm hi lo vdd 0 nextstage
vinject3 inn3 sum3 dc 0 ac {vac}
iinject3 0 sum3 dc 0 ac {iac}

* The unity-gain reset loop needs more operating-point iterations at the cold corners.
.option itl1=1000
.nodeset v(out1)=0.7 v(out2)=0.7 v(out3)=0.3 v(innx)=0.3 v(sum2)=0.3 v(sum3)=0.3
.nodeset v(out4)=0.5 v(out5)=0.3 v(innx4)=0.3 v(innx5)=0.3

* bias lines and load nodes near their values at every corner
* Without them the operating point of the extracted op-amp and network in gain 8 at fast
* failed in every gmin and source stepping.
.nodeset v(iref1)=0.29 v(vbp1)={vdd - 0.38} v(vbpc1)={vdd - 0.5} v(vbpd1)={vdd - 0.29} v(tra1)=0.4 v(trb1)=0.4
.nodeset v(iref2)=0.29 v(vbp2)={vdd - 0.38} v(vbpc2)={vdd - 0.5} v(vbpd2)={vdd - 0.29} v(tra2)=0.4 v(trb2)=0.4
.nodeset v(iref3)=0.29 v(vbp3)={vdd - 0.38} v(vbpc3)={vdd - 0.5} v(vbpd3)={vdd - 0.29} v(tra3)=0.4 v(trb3)=0.4
.nodeset v(iref4)=0.29 v(vbp4)={vdd - 0.38} v(vbpc4)={vdd - 0.5} v(vbpd4)={vdd - 0.29} v(tra4)=0.4 v(trb4)=0.4
.nodeset v(iref5)=0.29 v(vbp5)={vdd - 0.38} v(vbpc5)={vdd - 0.5} v(vbpd5)={vdd - 0.29} v(tra5)=0.4 v(trb5)=0.4

.control
op

* saturation margins
* The ac command bench adds the probes of the devices that must be saturated here,
* found by their nets, since an extracted block's devices carry the extractor's names.

* self-cascode copies: each output bottom's drain against the input bottom's
let copy_op_mv = 1000*(v(xbias1.nbp) - v(xbias1.nbi))
let copy_cascode_mv = 1000*(v(xbias1.nbc) - v(xbias1.nbi))
let copy_dac_mv = 1000*(v(xbias1.nbd) - v(xbias1.nbi))
let copies = vector(3)
let copies[0] = abs(copy_op_mv)
let copies[1] = abs(copy_cascode_mv)
let copies[2] = abs(copy_dac_mv)
let copy_error_mv = vecmax(copies)
print copy_op_mv copy_cascode_mv copy_dac_mv
print copy_error_mv

let out_dc_v = v(out1)
let out_dc_0v5_v = v(out4)
let out_dc_0v3_v = v(out5)
print out_dc_v out_dc_0v5_v out_dc_0v3_v

* voltage injection, then current injection
ac dec 20 1 1g
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1 1g

* open-loop gain at each output level, and the least of them
let gain = ac1.v(out1)/ac1.v(inn1)
let gain_db = db(gain)
let gain_0v5_db = db(ac1.v(out4)/ac1.v(inn4))
let gain_0v3_db = db(ac1.v(out5)/ac1.v(inn5))
meas ac dc_gain_0v7_db find gain_db at=1
meas ac dc_gain_0v5_db find gain_0v5_db at=1
meas ac dc_gain_0v3_db find gain_0v3_db at=1
let levels = vector(3)
let levels[0] = dc_gain_0v3_db
let levels[1] = dc_gain_0v5_db
let levels[2] = dc_gain_0v7_db
let dc_gain_db = vecmin(levels)
print dc_gain_db

* injection ratios at each break, for the double-injection loop gain
* tv is minus the return side over the amplifier side under the voltage; ti is the
* current into the return side over the current into the op-amp's input under the current.
let tv_amplify = -ac1.v(sum2)/ac1.v(inn2)
let into_amplify = -ac2.i(vinject2)
let ti_amplify = (1 - into_amplify)/into_amplify
let tv_reset = -ac1.v(sum3)/ac1.v(inn3)
let into_reset = -ac2.i(vinject3)
let ti_reset = (1 - into_reset)/into_reset

set wr_singlescale
set wr_vecnames
wrdata loops.txt real(tv_amplify) imag(tv_amplify) real(ti_amplify) imag(ti_amplify) real(tv_reset) imag(tv_reset) real(ti_reset) imag(ti_reset) real(gain) imag(gain)
.endc
.end
