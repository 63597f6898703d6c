* opamp: two-stage Miller amplifier, PMOS input pair
* Junction areas are left at zero, so the kit's MOS subcircuit computes as, ad, ps and pd.
.subckt opamp vdd vss inp inn out vbp trima trimb cc=1.45p rz=20k

* tail, 3.3 uA
* Six copies of the bias reference device. W/L=2 at 0.55 uA each keeps vdsat low,
* because only about 0.25 V is left above the pair at slow_cold.
xm5 tail vbp vdd vdd sg13_lv_pmos w=6u l=3u m=6

* input pair
* 40 um2 each for flicker noise, W/L=10 for weak inversion (gm1 34 uS at tt).
* Wells on the common source for headroom at the 0.3 V common mode.
xm1 trima inn tail tail sg13_lv_pmos w=20u l=2u ng=2
xm2 trimb inp tail tail sg13_lv_pmos w=20u l=2u ng=2

* mirror load
* Self-cascode pairs with one gate: the NMOS output conductance at a 0.3 V drain is
* too high for the gain budget, and a stacked cascode has no room under the input
* pair. The narrow bottom device (W/L=0.5) runs below saturation at about 0.1 V and
* the top device (W/L=2) is the one that must stay saturated.
xm3b ma trima vss vss sg13_lv_nmos w=1u l=2u
xm3 trima trima ma vss sg13_lv_nmos w=4u l=2u
xm4b mb trima vss vss sg13_lv_nmos w=1u l=2u
xm4 trimb trima mb vss sg13_lv_nmos w=4u l=2u

* second stage, 5 uA
* The load's self-cascode at 2.85 times its width, the ratio of the currents at mid
* code, so the first stage is balanced. Short bottom device to keep the gate
* capacitance on trimb small, which sets the reset-phase margin.
xm6b m6 trimb vss vss sg13_lv_nmos w=2.85u l=2u
xm6 out trimb m6 vss sg13_lv_nmos w=11.4u l=2u
* One long device, no cascode: it has 0.38 V at slow with the output at 0.7 V.
xm7 out vbp vdd vdd sg13_lv_pmos w=6u l=3u m=9

* compensation
* Rz is a 1 um wide rppd strip at 260 ohm/sq and Cc a square cap_cmim at 1.5 fF/um2,
* both sized from the parameters. Cc's bottom plate is on the output to keep its
* substrate capacitance off the high-impedance node.
xrz trimb zc vss rppd w=1u l={rz/260*1u}
xcc zc out cap_cmim w={sqrt(cc/1.5e-15)*1u} l={sqrt(cc/1.5e-15)*1u}

* wire loads
xwt tail vss cparasitic c=2f
xwb trimb vss cparasitic c=3f
xwa trima vss cparasitic c=2f
xwz zc vss cparasitic c=2f
xwo out vss cparasitic c=5f
.ends
