* phases: switch drives of the gain network and the op-amp's chopper
* Junction areas are left at zero, so the kit's MOS subcircuit computes as, ad, ps and pd.
.subckt phases vdd vss phi1 phi2 cal zero g8 chs sample sampleb hold holdb park parkb join joinb
+ resetn resetp tie fbout fboutb fbvcm fbvcmb g8b cha chb

* clock and mode inputs
xinvp1 p1b phi1 vdd vss sg13g2_inv_1
xinvp1e p1e p1b vdd vss sg13g2_inv_1
xinvp2 p2b phi2 vdd vss sg13g2_inv_1
xinvcal calb cal vdd vss sg13g2_inv_1
xinvzero zerob zero vdd vss sg13g2_inv_1
xinvg8 g8b g8 vdd vss sg13g2_inv_1

* late phi1 for the bottom plate
* Two kit delay gates (four inverters each) and an inverter after the early phi1, 0.5 to
* 1.2 ns, so the bottom-plate switch opens after every top-plate and inn switch and its
* injection never reaches the sampled charge.
xdel1 del1 p1e vdd vss sg13g2_dlygate4sd3_1
xdel2 del2 del1 vdd vss sg13g2_dlygate4sd3_1
xdel3 p1db del2 vdd vss sg13g2_inv_1

* sample: late phi1 and not cal
xgsample sample p1db cal vdd vss sg13g2_nor2_1
xgsampleb sampleb sample vdd vss sg13g2_inv_1

* bottom plate to vcm: phi2 or cal
xghold hold p2b calb vdd vss sg13g2_nand2_1
xgholdb holdb hold vdd vss sg13g2_inv_1

* top plate to vcm: early phi1 or cal
xgpark park p1b calb vdd vss sg13g2_nand2_1
xgparkb parkb park vdd vss sg13g2_inv_1

* top plate to inn: phi2 and not cal
xgjoin join p2b cal vdd vss sg13g2_nor2_1
xgjoinb joinb join vdd vss sg13g2_inv_1

* unity gain: early phi1 and not cal, or cal and zero
xgreset1 reset1 p1b cal vdd vss sg13g2_nor2_1
xgreset2 reset2 calb zerob vdd vss sg13g2_nor2_1
xgresetp resetp reset1 reset2 vdd vss sg13g2_nor2_1
xgresetn resetn resetp vdd vss sg13g2_inv_1

* inn to vcm: cal and not zero
xgtie tie calb zero vdd vss sg13g2_nor2_1

* fb to out: always in gain 4; in gain 8 with the unity-gain reset (early phi1, or cal)
* It closes only on the rise of phi1, after the next stage has taken its sample, because
* closing it at the fall of phi2 would put Cfb's charge on the held output.
xgfbout fbout g8 p1b calb vdd vss sg13g2_nand3_1
xgfboutb fboutb fbout vdd vss sg13g2_inv_1

* fb to vcm: gain 8, phi2 and not cal
xgfbvcm fbvcm g8b p2b cal vdd vss sg13g2_nor3_1
xgfbvcmb fbvcmb fbvcm vdd vss sg13g2_inv_1

* chopper state
* chs low is state A. The drives overlap by 20 to 120 ps, which joins inn to inp and node a
* to node b only while the reset holds each pair within a few mV. A break-before-make pair
* left the op-amp's ga, gb, gl and g6 floating as the switches opened, and kicked the output by
* 6 to 8 mV against 2 to 3 mV, with the same settling inside the reset.
xinvchs chsb chs vdd vss sg13g2_inv_1
xgcha cha chsb vdd vss sg13g2_buf_1
xgchb chb chsb vdd vss sg13g2_inv_1

* wire loads to the network's switches, estimated for a block placed beside the array
xwsample sample vss cparasitic c=3f
xwsampleb sampleb vss cparasitic c=3f
xwhold hold vss cparasitic c=3f
xwholdb holdb vss cparasitic c=3f
xwpark park vss cparasitic c=3f
xwparkb parkb vss cparasitic c=3f
xwjoin join vss cparasitic c=3f
xwjoinb joinb vss cparasitic c=3f
xwresetn resetn vss cparasitic c=3f
xwresetp resetp vss cparasitic c=3f
xwtie tie vss cparasitic c=3f
xwfbout fbout vss cparasitic c=3f
xwfboutb fboutb vss cparasitic c=3f
xwfbvcm fbvcm vss cparasitic c=3f
xwfbvcmb fbvcmb vss cparasitic c=3f
xwg8b g8b vss cparasitic c=5f
* chopper drives, about 100 um to the op-amp's switches
xwcha cha vss cparasitic c=17f
xwchb chb vss cparasitic c=17f
.ends
