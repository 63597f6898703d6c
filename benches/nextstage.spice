* nextstage: the next stage's 1 pF sampling capacitor, as a bench load
* It samples through its own CMOS switch on phi2 and is reset to vcm on phi1. Its clocks pass
* through its own buffers, as the next stage's would, so its switch opens only after phi2 has
* crossed vdd/2.
.subckt nextstage out vcm phi1 phi2 vdd vss
* clock buffers: two kit inverters for each phase
xbuf1 phi2n phi2 vdd vss sg13g2_inv_1
xbuf2 phi2p phi2n vdd vss sg13g2_inv_1
xbuf3 phi1n phi1 vdd vss sg13g2_inv_1
xbuf4 phi1p phi1n vdd vss sg13g2_inv_1
* CMOS switch: equal widths so the two channel charges roughly cancel; 1.5 um gives a few
* kohm at mid-rail, a time constant of a few ns with 1 pF, far below the 1.3 us settling
xsn out phi2p load vss sg13_lv_nmos w=1.5u l=0.13u
xsp out phi2n load vdd sg13_lv_pmos w=1.5u l=0.13u
* reset to vcm on phi1: minimum length; 1 um settles 1 pF within a few tens of ns
xsr load phi1p vcm vss sg13_lv_nmos w=1u l=0.13u
* 1 pF: a 25.8 um square of the kit's MIM capacitor
xcl load vss cap_cmim w=25.8u l=25.8u
.ends
