* baytrim: self-trimming switched-capacitor stage, gain 4 or 8, chopped input
.include bias.spice
.include opamp.spice
.include trimdac.spice
.include phases.spice
.include network.spice
.include readgate.spice
.include sar.spice

.subckt baytrim vdd vss iref en g8 chop vin vcm phi1 phi2 out done chs
xbias vdd vss iref en vbp vbpc vbpd bias
xamp vdd vss inp inn out vbp trima trimb g8 g8b cha chb opamp
xdac vdd vss vbpd vbpc code0 code1 code2 code3 code4 code5 cal trima trimb trimdac
xphases vdd vss phi1 phi2 cal zero g8 chs sample sampleb hold holdb park parkb join joinb
+ resetn resetp tie fbout fboutb fbvcm fbvcmb g8b cha chb phases
xnet vdd vss vin vcm inp inn out sample sampleb hold holdb park parkb join joinb
+ resetn resetp tie fbout fboutb fbvcm fbvcmb network
xread vdd vss out cal comp readgate
xsar vdd vss phi1 en comp chop code0 code1 code2 code3 code4 code5 cal zero done chs sarlogic

* routing between blocks, estimated
xwinn inn vss cparasitic c=3f
xwinp inp vss cparasitic c=3f
xwout out vss cparasitic c=10f
xwtrima trima vss cparasitic c=2f
xwtrimb trimb vss cparasitic c=2f
xwbias vbp vss cparasitic c=5f
.ends
