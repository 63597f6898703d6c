* network: gain-of-4 switched-capacitor network with its switch logic
* Junction areas are left at zero on purpose, so the kit's MOS subcircuit computes as, ad, ps and pd.
.subckt network vdd vss vin vcm phi1 phi2 cal zero inp inn out

* non-inverting input
* An always-on gate ties inp to vcm in every mode. Its NMOS half has the size of the
* inn tie, so both inputs see about the same source resistance to vcm during cal.
xinp inp vdd vcm vss sg13_lv_nmos w=0.3u l=0.13u
xinpp inp vss vcm vdd sg13_lv_pmos w=0.3u l=0.13u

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
xgsampleb gsampleb gsample vdd vss sg13g2_inv_1
* bottom plate to vcm: phi2 or cal
xghold ghold p2b calb vdd vss sg13g2_nand2_1
xgholdb gholdb ghold vdd vss sg13g2_inv_1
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
* Cu is a 16.3 um square cap_cmim, about 400 fF. Cs is four repeated units and Cf one,
* top plates on the inverting side. 400 fF rather than 250 fF halves the held-output
* drift that the gate current into inn gives, at 9% more load on the op-amp.
xcs1 top bot cap_cmim w=16.3u l=16.3u
xcs2 top bot cap_cmim w=16.3u l=16.3u
xcs3 top bot cap_cmim w=16.3u l=16.3u
xcs4 top bot cap_cmim w=16.3u l=16.3u
xcf inn out cap_cmim w=16.3u l=16.3u

* bottom-plate gates
xsample bot gsample vin vss sg13_lv_nmos w=1u l=0.13u
xsamplep bot gsampleb vin vdd sg13_lv_pmos w=1u l=0.13u
xhold bot ghold vcm vss sg13_lv_nmos w=1u l=0.13u
xholdp bot gholdb vcm vdd sg13_lv_pmos w=1u l=0.13u

* top-plate switches
* NMOS only, like the unity-gain switch below: the top plate joins the floating inn
* while the stage amplifies.
xpark top gpark vcm vss sg13_lv_nmos w=0.3u l=0.13u
* The narrowest device, because its gate current flows into inn all through the
* amplifying phase.
xjoin top gjoin inn vss sg13_lv_nmos w=0.15u l=0.13u
xtie inn gtie vcm vss sg13_lv_nmos w=0.3u l=0.13u

* unity-gain switch
* NMOS only, as the top-plate switches: a PMOS half leaks from its n-well into the
* floating inn at 125 C and drifts the held output.
xresetn inn gresetn out vss sg13_lv_nmos w=0.3u l=0.13u

* dummies
* Half-width dummies with source and drain shorted take back the half of the channel
* charge that each opening switch leaves on the top plate or on inn. The join dummy is
* full width, since the whole join channel charge comes from the floating node.
xdpark top gparkb top vss sg13_lv_nmos w=0.15u l=0.13u
xdjoin inn gjoinb inn vss sg13_lv_nmos w=0.15u l=0.13u
xdresetn inn gresetp inn vss sg13_lv_nmos w=0.15u l=0.13u

* wire loads
xwtop top vss cparasitic c=5f
xwbot bot vss cparasitic c=5f
xwinn inn vss cparasitic c=2f
xwout out vss cparasitic c=3f
.ends
