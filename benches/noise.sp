baytrim op-amp input-referred noise at 100 kHz
.include ../circuits/bias.spice
.include ../circuits/opamp.spice
.include ../circuits/trimdac.spice

* supplies and reference
vsupply vdd 0 {vdd}
iref vdd iref 1u
ven en 0 {vdd}
vvcm vcm 0 0.3
xbias vdd 0 iref en vbp vbpc vbpd bias

* mid code, cal low
vhi hi 0 {vdd}
vlo lo 0 0

* open loop at 0.7 V out, as in the ac bench, gain 4 and chopper state A
* The servo holds the output through a huge inductor and the 1 F capacitor grounds
* the drive for noise, so the op-amp runs open loop from 1 Hz up.
xamp vdd 0 vcm inn out vbp trima trimb lo hi hi lo opamp
xdac vdd 0 vbpd vbpc lo lo lo lo lo hi lo trima trimb trimdac
vdrive inn innx dc 0 ac 1
lservo innx fb 1e12
cground innx 0 1
efb fb 0 vol='v(out) - 0.4'
xcf out 0 cap_cmim w=12.9u l=12.9u
xcl out 0 cap_cmim w=25.8u l=25.8u

* rppd noise check
* Two 20 kohm strips as a divider: the node must show the thermal noise of 10 kohm,
* 12.9 nV/rtHz at 27 C. A noiseless model would print zero here.
vrtest rtop 0 dc 0 ac 1
xrtop rtop rnode 0 rppd w=1u l=76.9u
xrbot rnode 0 0 rppd w=1u l=76.9u

.nodeset v(out)=0.7 v(innx)=0.3

.control
noise v(out) vdrive dec 20 1k 10meg
setplot noise1
* 100 kHz is point 40 of the 20-a-decade grid from 1 kHz
let input_nv = inoise_spectrum[40]*1e9
print input_nv
let chop_setting = 0
print chop_setting

* input-referred spectrum for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum

noise v(rnode) vrtest dec 20 1k 10meg
setplot noise3
let rppd_noise_nv = onoise_spectrum[40]*1e9
print rppd_noise_nv
.endc
.end
