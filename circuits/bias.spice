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
* Self-biased wide-swing cascode: both gates on vbn, the top device 16 times wider in
* W/L, so the pair acts as one long device with a raised output resistance. The bottom
* device sits 40 to 65 mV into triode over the corners (ac bench); each output bottom device
* runs at the same current density and sits within 20 mV of it. Unit 71 nA, input 14 units.
xni nbi vbn vss vss sg13_lv_nmos w=1u l=4u m=14
xnic vbn vbn nbi vss sg13_lv_nmos w=4u l=1u m=14

* NMOS outputs
* 7 units (0.5 uA) for the op-amp line
xnop nbp vbn vss vss sg13_lv_nmos w=1u l=4u m=7
xnopc vbp vbn nbp vss sg13_lv_nmos w=4u l=1u m=7
* 2 units for the cascode gate line
xnoc nbc vbn vss vss sg13_lv_nmos w=1u l=4u m=2
xnocc vbpc vbn nbc vss sg13_lv_nmos w=4u l=1u m=2
* 2 units for the DAC line
xnod nbd vbn vss vss sg13_lv_nmos w=1u l=4u m=2
xnodc vbpd vbn nbd vss sg13_lv_nmos w=4u l=1u m=2

* op-amp reference
* The op-amp's tail (6 units) and second-stage source (9 units) copy this device at L=3u.
xpr pr vbp vdd vdd sg13_lv_pmos w=6u l=3u
xprc vbp vbpc pr vdd sg13_lv_pmos w=6u l=1u

* cascode gate line
* Long, narrow diode, so vbpc sits about 0.2 V below the mirror gates and every
* cascoded PMOS keeps its saturation margin.
xpc vbpc vbpc vdd vdd sg13_lv_pmos w=1u l=10u

* DAC gate line
* Twenty copies of the DAC unit (W=1.5u L=10u) with the DAC's own cascode (W=1.5u L=2u),
* so each DAC unit carries a twentieth of this branch, about 7.2 nA. Twenty rather
* than ten because the line must charge the gates of all 63 DAC units within the
* 20 us start-up time.
xpd pd vbpd vdd vdd sg13_lv_pmos w=1.5u l=10u m=20
xpdc vbpd vbpc pd vdd sg13_lv_pmos w=1.5u l=2u m=20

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
