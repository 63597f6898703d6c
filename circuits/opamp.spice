* opamp: two-stage Miller amplifier, PMOS input pair
* Junction areas are left at zero, so the kit's MOS subcircuit computes as, ad, ps and pd.
.subckt opamp vdd vss inp inn out vbp trima trimb cc=1.1p rz=25k

* tail, 3.3 uA
* Six copies of the bias reference device. W/L=2 at 0.55 uA each keeps vdsat low,
* because only about 0.25 V is left above the pair at slow_cold.
xm5 tail vbp vdd vdd sg13_lv_pmos w=6u l=3u m=6

* input pair
* Small on purpose: the gate current of the pair and of the join switch charges Cf during
* the amplifying phase, and 5 um of width keeps the held output within 0.1 mV at
* ff, 1.08 V, 125 C. L=1u for the pair's output resistance, W/L=5 for vsg headroom
* under the load at the same corner. Wells on the common source.
xm1 trima inn tail tail sg13_lv_pmos w=5u l=1u ng=1
xm2 trimb inp tail tail sg13_lv_pmos w=5u l=1u ng=1

* mirror load
* Self-cascode pairs with one gate, because a stacked cascode has no room under the
* pair at the 0.3 V common mode. The bottom device (W/L=0.5) is in triode by design and
* both bottoms carry the same current at the same drain voltage. The top device
* (W/L=1) is the one that must stay saturated: W/L=1 rather than 2 gives it the
* gate drive for 50 mV of margin at ff, 125 C.
xm3b ma trima vss vss sg13_lv_nmos w=1u l=2u
xm3 trima trima ma vss sg13_lv_nmos w=2u l=2u
xm4b mb trima vss vss sg13_lv_nmos w=1u l=2u
xm4 trimb trima mb vss sg13_lv_nmos w=2u l=2u

* second stage, 5 uA
* The load's self-cascode at 2.2 times its W/L, so trimb sits at trima with the DAC at
* mid code. The top device is 4 um long for the second stage's gain; the bottom stays
* at 2 um to keep the gate capacitance on trimb, which sets the reset-phase margin, small.
xm6b m6 trimb vss vss sg13_lv_nmos w=2.2u l=2u
xm6 out trimb m6 vss sg13_lv_nmos w=8.8u l=4u
* One long device, no cascode: it has 0.38 V at slow with the output at 0.7 V.
xm7 out vbp vdd vdd sg13_lv_pmos w=6u l=3u m=9

* compensation
* Rz is a 1 um wide rppd strip at 260 ohm/sq and Cc a square cap_cmim at 1.5 fF/um2,
* both sized from the parameters. Cc's bottom plate is on the output to keep its
* substrate capacitance off the high-impedance node. Rz is folded into four legs, and
* the kit's model adds 2w/1.85 + ps (1.2676 um) for each of the three bends, so the
* legs are sized for rz/260 squares in all.
xrz trimb zc vss rppd w=1u l={(rz/260 - 3*1.2676)/4*1u} b=3
xcc zc out cap_cmim w={sqrt(cc/1.5e-15)*1u} l={sqrt(cc/1.5e-15)*1u}
.ends
