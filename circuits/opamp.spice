* opamp: two-stage Miller amplifier, PMOS input pair
* Junction areas are left at zero, so the kit's MOS subcircuit computes as, ad, ps and pd.
.subckt opamp vdd vss inp inn out vbp trima trimb g8 g8b cha chb cc=1.1p rz=35k

* tail, 3.3 uA
* Six copies of the bias reference device. W/L=2 at 0.55 uA each keeps vdsat low,
* because only about 0.25 V is left above the pair at slow_cold.
xm5 tail vbp vdd vdd sg13_lv_pmos w=6u l=3u m=6

* gain-8 tail, 1.65 uA more
* Three more copies, switched in on their drain side, so that in gain 4 the switch's
* far side is held at vdd by the idle copies. The switch drops under 5 mV.
xm5g tail8 vbp vdd vdd sg13_lv_pmos w=6u l=3u m=3
xs8 tail g8b tail8 vdd sg13_lv_pmos w=1u l=0.13u

* input pair
* Four units of 1.25u a side, as drawn, so that the narrow devices' threshold is simulated.
* The small area keeps the gate current into inn, which drifts the held output, low.
* L=1.5u raises vsg, and with it the tail, for the pair's saturation margin at sf,
* 1.08 V, 125 C (59 mV extracted; 45 mV at L=1u). Wells on the common source.
xm1 trima ga tail tail sg13_lv_pmos w=1.25u l=1.5u ng=1 m=4
xm2 trimb gb tail tail sg13_lv_pmos w=1.25u l=1.5u ng=1 m=4

* input chopper
* State A (cha high): inn on M1, inp on M2; state B (chb high): swapped. NMOS only,
* because inn floats while the stage amplifies and a PMOS half would leak from its well.
* W=0.15u, the least width, is 14.9 kohm at 0.3 V at slow_cold and 12.7 kohm at slow,
* under 20 kohm. Drawn as two stacks, so inn and inp each sit on one shared diffusion.
xcia ga cha inn vss sg13_lv_nmos w=0.15u l=0.13u
xcib gb cha inp vss sg13_lv_nmos w=0.15u l=0.13u
xcja ga chb inp vss sg13_lv_nmos w=0.15u l=0.13u
xcjb gb chb inn vss sg13_lv_nmos w=0.15u l=0.13u

* mirror load
* Self-cascode pairs with one gate, because a stacked cascode has no room under the
* pair at the 0.3 V common mode. The bottom device (W/L=0.5) is in triode by design and
* both bottoms carry the same current at the same drain voltage. The top's W/L of 0.9
* puts the load at a low current density, so that gl, and with it M6's gate at balance,
* sits low enough for M6 to stay saturated with the output at the 0.3 V reset level when
* hot. The top is 3 um long to keep the first stage's gain at that density. With gl low
* the top's own margin is least at ff, 125 C, where it stays near vdsat (crossings).
* Two units a device.
xm3b ma gl vss vss sg13_lv_nmos w=1u l=2u m=2
xm3 trima gl ma vss sg13_lv_nmos w=2.7u l=3u m=2
xm4b mb gl vss vss sg13_lv_nmos w=1u l=2u m=2
xm4 trimb gl mb vss sg13_lv_nmos w=2.7u l=3u m=2

* gain-8 load
* One unit more a side, switched in on its drain, so the load keeps its current density,
* and with it its gate voltage and the pair's headroom, at the tail's 1.5 times current.
* Off, each unit pulls its own drain to vss.
xm3gb m3g gl vss vss sg13_lv_nmos w=1u l=2u
xm3g d3g gl m3g vss sg13_lv_nmos w=2.7u l=3u
xs3g trima g8 d3g vss sg13_lv_nmos w=1u l=0.13u
xm4gb m4g gl vss vss sg13_lv_nmos w=1u l=2u
xm4g d4g gl m4g vss sg13_lv_nmos w=2.7u l=3u
xs4g trimb g8 d4g vss sg13_lv_nmos w=1u l=0.13u

* mirror gate line
* The load's gates follow node a in state A and node b in state B, so the diode moves
* with the input pair. No DC current flows through these switches.
* W=2u for the pole with the load's gate capacitance: 118 MHz at slow_cold in gain 8, where
* the switch is weakest, 15 times the reset crossover (8.1 MHz, extracted).
xcga gl cha trima vss sg13_lv_nmos w=2u l=0.13u
xcgb gl chb trimb vss sg13_lv_nmos w=2u l=0.13u

* output tap
* The second stage's gate and Rz on node b in state A and on node a in state B.
* W=2u for the pole with M6's gate capacitance: 74 MHz at slow_cold in gain 8, 9 times the
* reset crossover. Its resistance is outside Rz's loop, so it does not help the zero.
xcta g6 cha trimb vss sg13_lv_nmos w=2u l=0.13u
xctb g6 chb trima vss sg13_lv_nmos w=2u l=0.13u

* second stage, 5 uA
* Balanced at out = vcm: with the DAC's whole current in the load, g6 sits within 2 mV of
* gl at 0.3 V out at every corner (the chopper can't remove this term). The bottom is
* the load's 2 um bottom a little narrower, five of them, so g6 tracks gl over process and
* temperature. The top is 4 um long for the second stage's gain, at the W/L that centres
* the balance. At this low density the top stays saturated with the output at 0.3 V when
* hot, which holds the gain there. Its gate area, 96 um2 on g6, sets the reset margin
* with Cc.
xm6b m6 g6 vss vss sg13_lv_nmos w=0.98u l=2u m=5
xm6 out g6 m6 vss sg13_lv_nmos w=4.3u l=4u m=5
* One long device, no cascode: it has 0.38 V at slow with the output at 0.7 V.
xm7 out vbp vdd vdd sg13_lv_pmos w=6u l=3u m=9

* compensation
* cc was set as the least Miller capacitor whose first peak stays inside the 0.1% band,
* on a denser second stage; today's loop is more damped, and the sweep is not rerun.
* rz must stay above 1/gm6 wherever gm6 is least: 1/gm6 is about 21 kohm at 125 C while
* the bcs rppd reads 0.91 times its value there, so 35 kohm keeps 50% over it.
* Rz is a 1 um wide rppd strip at 260 ohm/sq and Cc a square cap_cmim at 1.5 fF/um2,
* both sized from the parameters. Cc's bottom plate is on the output to keep its
* substrate capacitance off the high-impedance node. Rz is folded into four legs, and
* the kit's model adds 2w/1.85 + ps (1.2676 um) for each of the three bends, so the
* legs are sized for rz/260 squares in all.
xrz g6 zc vss rppd w=1u l={(rz/260 - 3*1.2676)/4*1u} b=3
xcc zc out cap_cmim w={sqrt(cc/1.5e-15)*1u} l={sqrt(cc/1.5e-15)*1u}
.ends
