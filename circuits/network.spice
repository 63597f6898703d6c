* network: gain network of 4 or 8, capacitors and switches
* Junction areas are left at zero on purpose, so the kit's MOS subcircuit computes as, ad, ps and pd.
.subckt network vdd vss vin vcm inp inn out sample sampleb hold holdb park parkb join joinb
+ resetn resetp tie fbout fboutb fbvcm fbvcmb

* non-inverting input
* An always-on gate ties inp to vcm in every mode. Its NMOS half has the size of the
* inn tie, so both inputs see about the same source resistance to vcm during cal.
xinp inp vdd vcm vss sg13_lv_nmos w=0.15u l=0.13u
xinpp inp vss vcm vdd sg13_lv_pmos w=0.3u l=0.13u

* capacitors
* Cu is an 11.5 um square cap_cmim, about 200 fF, top plates on the inverting side.
* Cs is 16 units. The feedback capacitor is two halves of 2 units: Cfa from inn to out
* and Cfb from inn to fb, so no gain has less than the 0.4 pF that keeps the held
* output's drift from leakage into inn small.
xcs1 top bot cap_cmim w=11.5u l=11.5u
xcs2 top bot cap_cmim w=11.5u l=11.5u
xcs3 top bot cap_cmim w=11.5u l=11.5u
xcs4 top bot cap_cmim w=11.5u l=11.5u
xcs5 top bot cap_cmim w=11.5u l=11.5u
xcs6 top bot cap_cmim w=11.5u l=11.5u
xcs7 top bot cap_cmim w=11.5u l=11.5u
xcs8 top bot cap_cmim w=11.5u l=11.5u
xcs9 top bot cap_cmim w=11.5u l=11.5u
xcs10 top bot cap_cmim w=11.5u l=11.5u
xcs11 top bot cap_cmim w=11.5u l=11.5u
xcs12 top bot cap_cmim w=11.5u l=11.5u
xcs13 top bot cap_cmim w=11.5u l=11.5u
xcs14 top bot cap_cmim w=11.5u l=11.5u
xcs15 top bot cap_cmim w=11.5u l=11.5u
xcs16 top bot cap_cmim w=11.5u l=11.5u
xcfa1 inn out cap_cmim w=11.5u l=11.5u
xcfa2 inn out cap_cmim w=11.5u l=11.5u
xcfb1 inn fb cap_cmim w=11.5u l=11.5u
xcfb2 inn fb cap_cmim w=11.5u l=11.5u

* bottom-plate gates
* 2 um halves for the 3.2 pF of Cs, a few ns behind the 2 kohm sources
xsample bot sample vin vss sg13_lv_nmos w=2u l=0.13u
xsamplep bot sampleb vin vdd sg13_lv_pmos w=2u l=0.13u
xhold bot hold vcm vss sg13_lv_nmos w=2u l=0.13u
xholdp bot holdb vcm vdd sg13_lv_pmos w=2u l=0.13u

* top-plate switches and inn tie
* NMOS only, like the unity-gain switch below: the top plate joins the floating inn
* while the stage amplifies. The kit draws any width under 0.3u with 0.3u contact
* squares, so narrowing keeps the junction area on the floating node and saves only
* channel leakage (0.04 pA a switch at fs, 1.08 V, 125 C). At 0.15u the on-resistance
* is 5.7 kohm at tt and 14.9 kohm at slow_cold, against 5.2 and 13.3 kohm at 0.3u.
* The park switch stays at 0.3u, so that its 0.15u dummy still takes half its charge.
* Cs settles through it and the 2 kohm sources with a time constant under 0.1 us.
xpark top park vcm vss sg13_lv_nmos w=0.3u l=0.13u
* Narrow, because its gate current flows into inn all through the amplifying phase.
xjoin top join inn vss sg13_lv_nmos w=0.15u l=0.13u
xtie inn tie vcm vss sg13_lv_nmos w=0.15u l=0.13u

* unity-gain switch
* NMOS only, as the top-plate switches: a PMOS half leaks from its n-well into the
* floating inn at 125 C and drifts the held output. 0.3u for the half-width dummy, as for
* the park switch. Cf across it puts its pole next to its zero, near 13 MHz at slow_cold.
xresetn inn resetn out vss sg13_lv_nmos w=0.3u l=0.13u

* gain gates on fb
* fb is always driven but in the phase gaps, so these are plain transmission gates. The
* fb-out gate is in series with Cfb in gain 4: 2 um halves put its zero above 50 MHz.
xfbout fb fbout out vss sg13_lv_nmos w=2u l=0.13u
xfboutp fb fboutb out vdd sg13_lv_pmos w=2u l=0.13u
xfbvcm fb fbvcm vcm vss sg13_lv_nmos w=1u l=0.13u
xfbvcmp fb fbvcmb vcm vdd sg13_lv_pmos w=1u l=0.13u

* dummies
* Half-width dummies with source and drain shorted take back the half of the channel
* charge that each opening switch leaves on the top plate or on inn. The join dummy is
* full width, since the whole join channel charge comes from the floating node.
* Magic gives the second terminal of a shorted device the Metal1 area and perimeter of
* its net, so inn and top reach their switches on Metal2 and Metal3 to keep that small.
xdpark top parkb top vss sg13_lv_nmos w=0.15u l=0.13u
xdjoin inn joinb inn vss sg13_lv_nmos w=0.15u l=0.13u
xdresetn inn resetp inn vss sg13_lv_nmos w=0.15u l=0.13u
.ends
