* bias: cascoded current distribution from the 1 uA reference
* Junction areas are left at zero, so the kit's MOS subcircuit computes as, ad, ps and pd.
.subckt bias vdd vss iref en vbp vbpc vbpd

* enable
xinv enb en vdd vss sg13g2_inv_1

* reference input switch
* With en low the reference current is turned back into vdd, so the supply delivers none of it.
xsn iref en vbn vss sg13_lv_nmos w=1u l=0.13u
xsp iref enb vbn vdd sg13_lv_pmos w=2u l=0.13u
xsret iref en vdd vdd sg13_lv_pmos w=1u l=0.13u

* NMOS input mirror
* Self-cascode with both gates on vbn: the top device has twice the bottom's W/L, so the
* bottom runs in triode by design (70 to 130 mV short of saturation over the corners) and
* the pair acts as one long device with a raised output resistance. Every output bottom
* runs at the same current density and its drain sits within 8 mV of nbi, also at
* ff, 1.08 V, 125 C (ac bench prints the differences). Both devices are long and narrow,
* so the input branch's top, whose drain is its own gate, keeps enough gate drive to
* stay saturated when hot. Unit 71 nA, input 14 units.
xni nbi vbn vss vss sg13_lv_nmos w=0.5u l=10u m=14
xnic vbn vbn nbi vss sg13_lv_nmos w=1u l=10u m=14

* NMOS outputs
* 7 units (0.5 uA) for the op-amp line
xnop nbp vbn vss vss sg13_lv_nmos w=0.5u l=10u m=7
xnopc vbp vbn nbp vss sg13_lv_nmos w=1u l=10u m=7
* 2 units for the cascode gate line
xnoc nbc vbn vss vss sg13_lv_nmos w=0.5u l=10u m=2
xnocc vbpc vbn nbc vss sg13_lv_nmos w=1u l=10u m=2
* 2 units for the DAC line
xnod nbd vbn vss vss sg13_lv_nmos w=0.5u l=10u m=2
xnodc vbpd vbn nbd vss sg13_lv_nmos w=1u l=10u m=2

* op-amp reference
* The op-amp's tail (6 units) and second-stage source (9 units) copy this diode at L=3u.
* No cascode in the diode's loop: in weak inversion at 125 C two stacked devices need
* more than the diode's own vsg, so a cascode there sat in triode.
xpr vbp vbp vdd vdd sg13_lv_pmos w=6u l=3u

* cascode gate line
* Long, narrow diode, so vbpc sits about 0.2 V below the mirror gates and every
* cascoded DAC unit keeps its saturation margin.
xpc vbpc vbpc vdd vdd sg13_lv_pmos w=1u l=10u

* DAC gate line
* 25 copies of the DAC unit (W=1.5u L=10u) as one diode, so each DAC unit carries a
* 25th of this branch, about 5.7 nA. The branch keeps two units (143 nA), because the
* line must charge the gates of all 63 DAC units within the 20 us start-up time.
* A plain diode as for vbp.
xpd vbpd vbpd vdd vdd sg13_lv_pmos w=1.5u l=10u m=25

* power-down
xoffn vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoffp vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffc vbpc en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xoffd vbpd en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* wire loads
xwn vbn vss cparasitic c=5f
xwp vbp vss cparasitic c=5f
xwc vbpc vss cparasitic c=5f
xwd vbpd vss cparasitic c=10f
.ends
