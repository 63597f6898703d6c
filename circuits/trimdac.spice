* trimdac: 6-bit cascoded PMOS current trim DAC into the op-amp load
* Junction areas are left at zero on purpose, so the kit's MOS subcircuit computes as, ad, ps and pd.
.subckt trimdac vdd vss vbpd vbpc code0 code1 code2 code3 code4 code5 cal trima trimb

* bit complements
xinv0 code0n code0 vdd vss sg13g2_inv_1
xinv1 code1n code1 vdd vss sg13g2_inv_1
xinv2 code2n code2 vdd vss sg13g2_inv_1
xinv3 code3n code3 vdd vss sg13g2_inv_1
xinv4 code4n code4 vdd vss sg13g2_inv_1
xinv5 code5n code5 vdd vss sg13g2_inv_1
xinvcal caln cal vdd vss sg13g2_inv_1

* unit sources
* W=1.5u L=10u, the bias block's vbpd diode unit, 15 um2 for a 1% step sigma
* A group of 2^k units is one device with m=2^k, so its mismatch scales as one array.
xu0 s0 vbpd vdd vdd sg13_lv_pmos w=1.5u l=10u ng=1 m=1
xu1 s1 vbpd vdd vdd sg13_lv_pmos w=1.5u l=10u ng=1 m=2
xu2 s2 vbpd vdd vdd sg13_lv_pmos w=1.5u l=10u ng=1 m=4
xu3 s3 vbpd vdd vdd sg13_lv_pmos w=1.5u l=10u ng=1 m=8
xu4 s4 vbpd vdd vdd sg13_lv_pmos w=1.5u l=10u ng=1 m=16
xu5 s5 vbpd vdd vdd sg13_lv_pmos w=1.5u l=10u ng=1 m=32

* cascodes
* L=2u at the unit width: five times the unit's current density, so a low vsg
* leaves the unit its saturation margin under the vbpc line.
xc0 d0 vbpc s0 vdd sg13_lv_pmos w=1.5u l=2u ng=1 m=1
xc1 d1 vbpc s1 vdd sg13_lv_pmos w=1.5u l=2u ng=1 m=2
xc2 d2 vbpc s2 vdd sg13_lv_pmos w=1.5u l=2u ng=1 m=4
xc3 d3 vbpc s3 vdd sg13_lv_pmos w=1.5u l=2u ng=1 m=8
xc4 d4 vbpc s4 vdd sg13_lv_pmos w=1.5u l=2u ng=1 m=16
xc5 d5 vbpc s5 vdd sg13_lv_pmos w=1.5u l=2u ng=1 m=32

* steering switches
* An off switch has its gate at vdd and its source well below, so only junction
* leakage (under 0.5 nA at 125 C) reaches the other side.
xsa0 trima code0 d0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsb0 trimb code0n d0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsa1 trima code1 d1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsb1 trimb code1n d1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsa2 trima code2 d2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsb2 trimb code2n d2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsa3 trima code3 d3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xsb3 trimb code3n d3 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* 115 nA and up: wider switches keep the cascode drain low at slow_cold
xsa4 trima code4 d4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsb4 trimb code4n d4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsa5 trima code5 d5 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsb5 trimb code5n d5 vdd sg13_lv_pmos w=2u l=0.13u ng=1

* rounding current
* Tuning point: W=2.9u gives 1.8 Iu, the half-LSB shift plus the share that centres
* the decision level across corners. Change only this width to retune it.
xur sr vbpd vdd vdd sg13_lv_pmos w=2.9u l=10u ng=1 m=1
xcr dr vbpc sr vdd sg13_lv_pmos w=2.9u l=2u ng=1 m=1
xsr trima caln dr vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends
