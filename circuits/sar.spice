* sarlogic: trim search logic in d_cosim (Icarus) with kit output buffers
.subckt sarlogic vdd vss clk en comp chop code0 code1 code2 code3 code4 code5 cal zero done chs

* input bridge
* One threshold at vdd/2, so a slow comp near the read gate's trip point
* can never reach the logic as an unknown value.
.model sar_in adc_bridge in_low={vdd/2} in_high={vdd/2}
abridge_in [clk en comp chop] [clk_d en_d comp_d chop_d] sar_in

* search logic
* $ROOT becomes the project root. ngspice lowers the case of this path, so a
* deck run by hand needs a lower-case path (signoff links the file into its run folder).
.model sar_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar.vvp"]
alogic [clk_d en_d comp_d chop_d] [code5_d code4_d code3_d code2_d code1_d code0_d cal_d zero_d done_d chs_d] sar_rtl

* output bridges
* The registers are unknown only at t = 0 of a run that starts with en high, before en
* first falls. A flip-flop powers up at 0 or 1, never between, so an unknown output is
* driven low instead of the bridge's default mid level.
.model sar_out dac_bridge out_low=0 out_high={vdd} out_undef=0
abridge_out [code5_d code4_d code3_d code2_d code1_d code0_d cal_d zero_d done_d chs_d]
+ [code5_a code4_a code3_a code2_a code1_a code0_a cal_a zero_a done_a chs_a] sar_out

* kit buffers, which carry their own junction areas
xbuf5 code5 code5_a vdd vss sg13g2_buf_1
xbuf4 code4 code4_a vdd vss sg13g2_buf_1
xbuf3 code3 code3_a vdd vss sg13g2_buf_1
xbuf2 code2 code2_a vdd vss sg13g2_buf_1
xbuf1 code1 code1_a vdd vss sg13g2_buf_1
xbuf0 code0 code0_a vdd vss sg13g2_buf_1
xbufcal cal cal_a vdd vss sg13g2_buf_1
xbufzero zero zero_a vdd vss sg13g2_buf_1
xbufdone done done_a vdd vss sg13g2_buf_1
xbufchs chs chs_a vdd vss sg13g2_buf_1

* wire loads
xwire5 code5 vss cparasitic c=2f
xwire4 code4 vss cparasitic c=2f
xwire3 code3 vss cparasitic c=2f
xwire2 code2 vss cparasitic c=2f
xwire1 code1 vss cparasitic c=2f
xwire0 code0 vss cparasitic c=2f
xwirecal cal vss cparasitic c=2f
xwirezero zero vss cparasitic c=2f
xwiredone done vss cparasitic c=2f
xwirechs chs vss cparasitic c=2f
.ends
