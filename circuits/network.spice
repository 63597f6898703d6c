* network: gain-of-4 switched-capacitor network with its switch logic
* Junction areas are left at zero on purpose, so the kit's MOS subcircuit computes as, ad, ps and pd.
.subckt network vdd vss vin vcm phi1 phi2 cal zero inp inn out

* non-inverting input
* An always-on switch ties inp to vcm in every mode. It has the same size as the
* inn tie, so both inputs see the same source resistance to vcm during cal.
xinp inp vdd vcm vss sg13_lv_nmos w=0.3u l=0.13u

* clock and mode inputs
xinvp1 p1b phi1 vdd vss sg13g2_inv_1
xinvp1e p1e p1b vdd vss sg13g2_inv_1
xinvp2 p2b phi2 vdd vss sg13g2_inv_1
xinvcal calb cal vdd vss sg13g2_inv_1
xinvzero zerob zero vdd vss sg13g2_inv_1

* late phi1 for the bottom plate
* Two kit delay gates (four inverters each) and an inverter after the early phi1, 0.5 to
* 1.2 ns, so the bottom-plate switch opens after every top-plate and inn switch and its
* injection never reaches the sampled charge.
xdel1 del1 p1e vdd vss sg13g2_dlygate4sd3_1
xdel2 del2 del1 vdd vss sg13g2_dlygate4sd3_1
xdel3 p1db del2 vdd vss sg13g2_inv_1

* switch drives
* sample: late phi1 and not cal
xgsample gsample p1db cal vdd vss sg13g2_nor2_1
* bottom plate to vcm: phi2 or cal
xghold ghold p2b calb vdd vss sg13g2_nand2_1
* top plate to vcm: early phi1 or cal
xgpark gpark p1b calb vdd vss sg13g2_nand2_1
xgparkb gparkb gpark vdd vss sg13g2_inv_1
* top plate to inn: phi2 and not cal
xgjoin gjoin p2b cal vdd vss sg13g2_nor2_1
xgjoinb gjoinb gjoin vdd vss sg13g2_inv_1
* unity gain: early phi1 and not cal, or cal and zero
xgreset1 reset1 p1b cal vdd vss sg13g2_nor2_1
xgreset2 reset2 calb zerob vdd vss sg13g2_nor2_1
xgresetp gresetp reset1 reset2 vdd vss sg13g2_nor2_1
xgresetn gresetn gresetp vdd vss sg13g2_inv_1
* inn to vcm: cal and not zero
xgtie gtie calb zero vdd vss sg13g2_nor2_1

* capacitors
* Cu is a 12.9 um square cap_cmim, about 250 fF. Cs is four repeated units and Cf one,
* top plates on the inverting side.
xcs1 top bot cap_cmim w=12.9u l=12.9u
xcs2 top bot cap_cmim w=12.9u l=12.9u
xcs3 top bot cap_cmim w=12.9u l=12.9u
xcs4 top bot cap_cmim w=12.9u l=12.9u
xcf inn out cap_cmim w=12.9u l=12.9u

* bottom-plate switches
* NMOS only, because vin and vcm stay below 0.45 V
xsample bot gsample vin vss sg13_lv_nmos w=1u l=0.13u
xhold bot ghold vcm vss sg13_lv_nmos w=1u l=0.13u

* top-plate switches
* Minimum length and small width to keep the channel charge near 0.1 fC.
xpark top gpark vcm vss sg13_lv_nmos w=0.3u l=0.13u
xjoin top gjoin inn vss sg13_lv_nmos w=0.3u l=0.13u
xtie inn gtie vcm vss sg13_lv_nmos w=0.3u l=0.13u

* unity-gain switch
* NMOS only. It is closed only with both ends near vcm, and its source is the low end
* while out returns from 0.7 V. A PMOS half would leak about 30 pA from its n-well into
* inn at 125 C, which drifts out by 0.6 mV over the amplifying phase.
xresetn inn gresetn out vss sg13_lv_nmos w=0.3u l=0.13u

* dummies
* Half-width dummies with source and drain shorted take back the half of the channel
* charge that each opening switch leaves on the top plate or on inn. The join dummy is
* full width, since the whole join channel charge comes from the floating node.
xdpark top gparkb top vss sg13_lv_nmos w=0.15u l=0.13u
xdjoin inn gjoinb inn vss sg13_lv_nmos w=0.3u l=0.13u
xdresetn inn gresetp inn vss sg13_lv_nmos w=0.15u l=0.13u

* wire loads
xwtop top vss cparasitic c=5f
xwbot bot vss cparasitic c=5f
xwinn inn vss cparasitic c=2f
xwout out vss cparasitic c=3f
.ends
