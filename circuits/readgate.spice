* readgate: comp = nand(out, cal)
.subckt readgate vdd vss out cal comp
* kit NAND2 at transistor level, so no current flows while cal is low
xnand comp out cal vdd vss sg13g2_nand2_1
* wire load to the logic input bridge
xwire comp vss cparasitic c=2f
.ends
