* readgate: comp = nand(out, cal)
* A NAND2 whose out input is a pair of long, narrow devices. The open-loop output dwells
* near the threshold for several periods of each trial, and this limits the supply-to-ground
* current there to 0.2 to 1 uA over the corners (the kit's nand2_1 drew 1 to 29 uA). The
* threshold stays within 20 mV of the kit gate's (0.53 to 0.69 V), which sets v*.
.subckt readgate vdd vss out cal comp

* out input
xpo comp out vdd vdd sg13_lv_pmos w=0.45u l=3u
xno comp out mid vss sg13_lv_nmos w=0.15u l=10u

* cal input, no current while cal is low
xpc comp cal vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnc mid cal vss vss sg13_lv_nmos w=0.5u l=0.13u

* wire load to the logic input bridge
xwire comp vss cparasitic c=2f
.ends
