# baytrim

Baytrim is a self-trimming micropower switched-capacitor amplifier with a gain of 4 or 8, for the
always-on pressure-bridge interface of an automotive body-electronics chip. It samples its input on
φ1, amplifies on φ2 into the next stage's 1 pF sampling capacitor, and trims its own op-amp offset
with a 6-bit current DAC each time it is enabled. The static pin g8 selects the gain, and the
static pin chop chops the op-amp's first stage. It runs on
sg13_lv devices of IHP SG13G2 from one supply of 1.08 to 1.32 V at -40 to 125 °C, and draws at most
20 µA with its 1 µA reference.

Each rising edge of en starts a calibration, and done rises when the code is found. en must be low
while vdd comes up. The search logic is reset only while en is low, so a stage that powers up
with en already high (en tied to vdd, for example) fails: done may never rise, or may rise at once
with an untrimmed code.

```
            iref ──► bias ──vbp, vbpc, vbpd─┬─────────────────────┬──────────────┐
                                            ▼                     ▼              │
 vin ──►┌──────────────┐  inn   ┌──────────────────┐  out        │              │
 vcm ──►│   network    │───────►│      opamp       │──────┬──────┼──► out ──► next stage (1 pF)
        │ Cs=16Cu      │◄───────│  Miller, Cc + Rz │      │      │
        │ Cfa=Cfb=2Cu  │  inp   │  g8: tail, load  │      │      │
        └──────▲───────┘        │ cha/chb: chopper │      │      │
               │ switch drives  └──▲────▲─────▲────┘      │      │
        ┌──────┴───────┐ g8, cha,  │trima│trimb│          │      │
 phi1 ─►│    phases    │ chb ──────┘  ┌──┴─────┴──┐       │      │
 phi2 ─►│ early/late φ1│              │  trimdac  │◄──────┼──────┘
 g8 ───►│ gain gates   │◄── cal, zero └─────▲─────┘       ▼
        │ chopper drive│◄── chs   code[5:0] │      readgate (NAND2 with cal)
        └──────────────┘     │              │              │ comp
                             └──── sar (SystemVerilog) ◄───┘ ──► done, chs
                                     ▲ clk = phi1, en, chop
```

With g8 low, Cs (3.2 pF) works into Cfa and Cfb together (0.8 pF). With g8 high, Cfb's outer plate
goes to vcm while the stage amplifies, so only Cfa (0.4 pF) takes the charge and the gain is 8; Cfb
still follows the output through the unity-gain reset, so the reset loop is the same in both gains.
g8 also switches in three more tail copies and one more load unit a side in the op-amp, because the
feedback factor halves in gain 8. g8 may change only while en is low. A change while en is high
takes effect at once, that period's sample is wrong, and the offset stays trimmed for the other
gain until the next enable.

## Results

Every figure below comes from the last sign-off run, `signoff run signoff/baytrim.toml` inside
`bash .ci/run` on a fresh clone (2026-12-23, verdict SIGNOFF OPEN: every row of the specification met in both gains and with chop high, every planted fault caught, and only the two open project rows of the pending list missed). In that run the op-amp, the trim DAC and the
gain network are their extracted layouts (capacitance only, parallel units merged and dummies
dropped, `make extracted`), and the bias block, the phases block and the read gate are schematics,
as they are not drawn, as are the kit's standard cells (sg13g2_inv_1, sg13g2_buf_1 and the others
of the phases block, the logic's output buffers and the next stage's switch drives), which are the
kit's own transistor netlists. signoff's notes name the blocks and cells that each bench simulated
from their SPICE netlists, and each run's cells file holds the extracted op-amp, DAC and network.
The gain-8 rows run the same benches with g8 high and the chopped rows with chop high, the row
setting the bench's gain or chop parameter; a bench that holds one chopper state holds state B.
The offsets have 10 fixed-seed mismatch samples a corner and the stage offset 3 at tt in each
mode. held_drift, saturation_margin, bias_copy_error, offset_chopped and the rows named "project"
are the project's own (design rules of the plan, the gain-4 rows repeated in gain 8 and state B,
and the chopped input's own figures), and the project's rows with no limit are figures that are
only reported.

The table below is generated from the run's values and the limits by `make datasheet RUN=FOLDER`
(`python3 -m baytrim.datasheet`), which writes the same table into the datasheet, so the two
always come from one run.

<!-- results table: written by python3 -m baytrim.datasheet from a sign-off run, edit the generator and not this table -->

Figures of the run of 2026-12-23 (baytrim), to four significant digits. A row with mismatch samples gives its least and greatest sample at each corner, and a blank cell is a corner at which the row is not held. The status is the sign-off's own, from its table of the run. The sign-off labels these rows "on the schematic", although the run simulated the extracted blocks that the source column names, and schematics of the others.

### Gain 4

| Row | Description | Set by | Limit | tt | slow | fast | slow_cold | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| settle_time (us) | 0.4 V output step within 0.1% of final value, from the start of the amplifying phase | specification | at most 4 | 1.399 | 2.062 | 0.9933 | 1.702 | extracted op-amp, DAC and network | met on the schematic |
| settle_time_stretch (us) | stretch: 0.1% settling time at typical | specification | at most 3 (stretch) | 1.399 |  |  |  | extracted op-amp, DAC and network | met on the schematic (stretch) |
| dc_gain (dB) | op-amp open-loop DC gain, the least over the output range (out held from 0.3 to 0.7 V, vcm included) | specification | at least 66 | 74.27 | 70.26 | 75.45 | 79.03 | extracted op-amp, DAC and network | met on the schematic |
| stability_amplify (deg) | loop phase margin in the amplifying phase, with the gain network and next-stage load | specification | at least 60 | 84.04 | 85.31 | 83.46 | 94.55 | extracted op-amp, DAC and network | met on the schematic |
| stability_reset (deg) | loop phase margin of the unity-gain reset in the sampling phase | specification | at least 45 | 80.57 | 75.93 | 80.80 | 90.21 | extracted op-amp, DAC and network | met on the schematic |
| noise (nV/rtHz) | op-amp input-referred noise density at 100 kHz | specification | at most 120 | 73.06 |  |  |  | extracted op-amp and DAC | met on the schematic |
| offset_trimmed (mV) | op-amp input offset at the code that the search selects | specification | -0.8 to 0.8 | -0.2255 to 0.2424 | -0.2361 to 0.2215 | -0.1722 to 0.2065 | -0.2148 to 0.1898 | extracted op-amp, DAC and network | met on the schematic |
| offset_trimmed_stretch (mV) | stretch: residual offset at typical | specification | -0.3 to 0.3 (stretch) | -0.2255 to 0.2424 |  |  |  | extracted op-amp, DAC and network | met on the schematic (stretch) |
| trim_range_down (mV) | largest negative input-offset correction of the DAC, from mid code | specification | at least 8 | 15.32 | 19.51 | 12.86 | 13.04 | extracted op-amp, DAC and network | met on the schematic |
| trim_range_up (mV) | largest positive input-offset correction of the DAC, from mid code | specification | at least 8 | 15.81 | 20.13 | 13.27 | 13.46 | extracted op-amp, DAC and network | met on the schematic |
| done_time (us) | done rises after enable, whole stage on transistors | specification | at most 800 | 585.1 | 585.1 | 585.1 | 585.1 | extracted op-amp, DAC and network | met on the schematic |
| supply_current (uA) | mean supply current while clocked, bench reference included | specification | at most 20 | 10.61 |  |  |  | extracted op-amp, DAC and network | met on the schematic |
| stage_gain | output step over input step after self-calibration | specification | 3.96 to 4.04 | 3.991 | 3.991 | 3.991 | 3.993 | extracted op-amp, DAC and network | met on the schematic |
| stage_offset (mV) | stage offset after self-calibration, referred to the input through the gain of 4 | specification | -1 to 1 | -0.1931 to 0.2174 |  |  |  | extracted op-amp, DAC and network | met on the schematic |
| startup (us) | every bias current within 5% of its final value after enable | specification | at most 20 | 9.924 | 10.21 | 9.100 | 11.26 | extracted op-amp and DAC | met on the schematic |
| model_agreement (%) | model 1% settling time against the transistors | specification | at most 15 | 1.453 | 0.3066 | 3.941 | 7.219 | model on the extracted op-amp, DAC and network | met on the schematic |
| logic_bench | self-checking bench of the search logic around its model | specification | at most 0 | 0.000 |  |  |  | logic | met |
| logic_reset | outputs unknown after reset in Icarus | specification | at most 0 | 0.000 |  |  |  | logic | met |
| flow_violations | routing and DRC violations after the stock flow | specification | at most 0 | 0.000 |  |  |  | logic | met |
| flow_setup (ns) | worst setup slack, slow and fast corners, 5% derate | specification | at least 0 | 97.19 |  |  |  | logic | met |
| flow_hold (ns) | worst hold slack, slow and fast corners, 5% derate | specification | at least 0 | 0.1499 |  |  |  | logic | met |
| settle_time_1pct (us) | 1% settling time of the 0.4 V step, for the model's comparison | project | no limit | 0.9747 | 1.416 | 0.7011 | 1.132 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| settle_time_monotonic (us) | 0.1% settling time of the same amplifier tuned for a monotonic step | project | no limit | 2.137 | 3.044 | 1.567 | 2.485 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| settle_reduction | monotonic settling time over minimum settling time | project | no limit | 1.527 | 1.476 | 1.578 | 1.461 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| damping | damping of the amplifying loop's dominant pole pair, 1/(2\|H\|) where the closed loop H = T/(1 + T) of the double-injection loop gain T reaches -90 degrees | project | no limit | 1.637 | 1.888 | 1.505 | 2.891 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| static_gain_error (%) | static gain error of the closed loop, 1/(1 + A0 beta) | project | no limit | 0.09824 | 0.1555 | 0.08581 | 0.05681 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| offset_untrimmed (mV) | op-amp input offset at mid code, before trim | project | no limit | -4.519 to 2.641 | -4.507 to 2.463 | -4.462 to 2.697 | -4.795 to 3.020 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| injection (mV) | stage offset less 1.25 times the op-amp offset at the same code, input-referred | project | no limit | 0.03835 to 0.04853 |  |  |  | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| supply_current_done (uA) | mean supply current after done, bench reference included | project | no limit | 10.24 |  |  |  | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_settle_time_1pct (us) | model: 1% settling time of the 0.4 V step, slewing and then the fitted loop's two poles and zero | project | no limit | 0.9889 | 1.412 | 0.7288 | 1.050 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_gain_error (%) | model: static gain error 1/(1 + A0 beta) | project | no limit | 0.09824 | 0.1555 | 0.08581 | 0.05681 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_offset_spread (mV) | model: standard deviation of the offset before trim, 1000 fixed-seed samples from the kit's Pelgrom coefficients | project | no limit | 2.038 | 1.923 | 2.079 | 2.285 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_residual_spread (mV) | model: standard deviation of the residual offset after the search, same 1000 samples | project | no limit | 0.1431 | 0.1803 | 0.1177 | 0.1183 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_residual_worst (mV) | model: largest residual offset of the 1000 samples | project | no limit | 0.3715 | 0.4232 | 0.3161 | 0.2554 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_trim_yield (%) | model: share of the 1000 samples with a residual offset within 0.8 mV | project | no limit | 100.0 | 100.0 | 100.0 | 100.0 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_stage_yield (%) | model: share of the 1000 samples with a stage offset within 1.0 mV, injection from the same corner's settle run | project | no limit | 100.0 | 100.0 | 100.0 | 100.0 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| stage_noise_estimate (uV) | estimate from .noise, not a periodic noise analysis: input-referred rms noise of one amplified sample (kT/C terms and the op-amp's density through the closed loop) | project | no limit | 107.8 | 122.8 | 98.87 | 95.50 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| held_drift (mV) | held output's drift from 1.5 us into the amplifying phase to its end, input at the reset level; a quarter of the 0.1% band | project | at most 0.1 | 0.01035 | 0.01205 | 0.001240 | 0.01722 | extracted op-amp, DAC and network | met on the schematic |
| saturation_margin (mV) | least vds - vdsat of the devices that must be saturated (op-amp, bias outputs, DAC units and cascodes), 0.7 V out | project | at least 50 | 109.2 | 86.00 | 94.28 | 95.55 | extracted op-amp, DAC and network | met on the schematic |
| saturation_margin_0v3 (mV) | least vds - vdsat of the same devices with the output held at 0.3 V, the reset level | project | no limit | 87.49 | 23.91 | 94.28 | 95.55 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| bias_copy_error (mV) | largest difference of an output self-cascode bottom's drain from the input's | project | at most 10 | 5.556 | 6.190 | 5.430 | 2.929 | extracted op-amp, DAC and network | met on the schematic |
| offset_chopped (mV) | op-amp's two-state mean at the searched code, the mean of its offsets in states A and B from the DC points; budget: the second stage's balance and random part over the first stage's gain (see the model), no chopper charge at DC | project | -0.05 to 0.05 | -0.04986 to 0.06706 | -0.06081 to 0.06843 | -0.05174 to 0.06195 | -0.02111 to 0.08347 | extracted op-amp, DAC and network | missed on the schematic |
| balance (mV) | second stage's balance at the searched code: M6's gate voltage less the load diode's, state A, out at vcm | project | no limit | -2.824 to 3.776 | -3.073 to 3.436 | -2.974 to 3.559 | -1.493 to 5.731 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| supply_current_corners (uA) | largest whole-period mean supply current from enable at each corner, gain 4, bench reference included | project | no limit | 10.61 | 10.30 | 11.33 | 10.04 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_agreement_fine (%) | model 0.1% settling time against the transistors, beside the 1% row | project | no limit | 1.522 | 0.3689 | 0.2241 | 7.501 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |

### Gain 8

| Row | Description | Set by | Limit | tt | slow | fast | slow_cold | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| settle_time_gain8 (us) | gain 8: 0.4 V output step within 0.1% of final value, from the start of the amplifying phase | specification | at most 4 | 2.531 | 3.494 | 1.836 | 2.780 | extracted op-amp, DAC and network | met on the schematic |
| stability_amplify_gain8 (deg) | gain 8: loop phase margin in the amplifying phase, with the gain network and next-stage load | specification | at least 60 | 87.79 | 88.66 | 87.45 | 94.64 | extracted op-amp, DAC and network | met on the schematic |
| stability_reset_gain8 (deg) | gain 8: loop phase margin of the unity-gain reset in the sampling phase | specification | at least 45 | 79.01 | 74.74 | 76.44 | 79.61 | extracted op-amp, DAC and network | met on the schematic |
| stage_gain_gain8 | gain 8: output step over input step after self-calibration | specification | 7.92 to 8.08 | 7.977 | 7.972 | 7.977 | 7.983 | extracted op-amp, DAC and network | met on the schematic |
| stage_offset_gain8 (mV) | gain 8: stage offset after self-calibration, referred to the input through the gain of 8 | specification | -1 to 1 | -0.06141 to 0.1574 |  |  |  | extracted op-amp, DAC and network | met on the schematic |
| model_agreement_gain8 (%) | gain 8: model 1% settling time against the transistors | specification | at most 15 | 1.706 | 0.5507 | 1.540 | 4.031 | model on the extracted op-amp, DAC and network | met on the schematic |
| held_drift_gain8 (mV) | gain 8: held output's drift from 1.5 us into the amplifying phase to its end, input at the reset level; a quarter of the 0.1% band | project | at most 0.1 | 0.02247 | 0.07438 | 0.02450 | 0.001072 | extracted op-amp, DAC and network | met on the schematic |
| saturation_margin_gain8 (mV) | gain 8: least vds - vdsat of the devices that must be saturated, the gain-8 tail copies included, 0.7 V out | project | at least 50 | 109.2 | 84.92 | 94.28 | 95.55 | extracted op-amp, DAC and network | met on the schematic |
| dc_gain_gain8 (dB) | gain 8: op-amp open-loop DC gain, with the gain-8 tail and load units switched in | project | at least 66 | 73.39 | 69.49 | 74.54 | 78.33 | extracted op-amp, DAC and network | met on the schematic |
| trim_range_down_gain8 (mV) | gain 8: largest negative input-offset correction of the DAC, from mid code | project | at least 8 | 11.81 | 14.91 | 10.00 | 10.14 | extracted op-amp, DAC and network | met on the schematic |
| trim_range_up_gain8 (mV) | gain 8: largest positive input-offset correction of the DAC, from mid code | project | at least 8 | 12.19 | 15.38 | 10.32 | 10.47 | extracted op-amp, DAC and network | met on the schematic |
| supply_current_gain8 (uA) | gain 8: mean supply current while clocked, bench reference included | project | no limit | 12.23 |  |  |  | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| injection_gain8 (mV) | gain 8: stage offset less 1.25 times the op-amp offset at the same code, input-referred | project | no limit | 0.02990 to 0.04455 |  |  |  | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| static_gain_error_gain8 (%) | gain 8: static gain error of the closed loop, 1/(1 + A0 beta) | project | no limit | 0.2166 | 0.3384 | 0.1897 | 0.1228 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| damping_gain8 | gain 8: damping of the amplifying loop's dominant pole pair, as for gain 4 | project | no limit | 2.756 | 3.326 | 2.460 | 3.824 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| settle_time_1pct_gain8 (us) | gain 8: 1% settling time of the 0.4 V step, for the model's comparison | project | no limit | 1.681 | 2.363 | 1.248 | 1.818 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| settle_time_monotonic_gain8 (us) | gain 8: 0.1% settling time of the same amplifier tuned for a monotonic step | project | no limit | 3.461 | 4.320 | 2.615 | 3.637 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_settle_time_1pct_gain8 (us) | gain 8: model's 1% settling time of the 0.4 V step | project | no limit | 1.652 | 2.350 | 1.229 | 1.744 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_residual_worst_gain8 (mV) | gain 8: model's largest residual offset of the 1000 samples | project | no limit | 0.2820 | 0.3835 | 0.2990 | 0.2356 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_stage_yield_gain8 (%) | gain 8: model's share of the 1000 samples with a stage offset within 1.0 mV | project | no limit | 100.0 | 100.0 | 100.0 | 100.0 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| stage_noise_estimate_gain8 (uV) | gain 8: estimate from .noise, not a periodic noise analysis: input-referred rms noise of one amplified sample | project | no limit | 89.95 | 101.1 | 82.05 | 81.01 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_agreement_fine_gain8 (%) | gain 8: model 0.1% settling time against the transistors | project | no limit | 3.850 | 1.529 | 4.020 | 5.019 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |

### Chopped input

| Row | Description | Set by | Limit | tt | slow | fast | slow_cold | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| settle_time_chop, gain 4 (us) | chopper state B, each gain: 0.4 V output step within 0.1% of final value, from the start of the amplifying phase | specification | at most 4 | 1.380 | 2.039 | 0.9753 | 1.693 | extracted op-amp, DAC and network | met on the schematic |
| settle_time_chop, gain 8 (us) | chopper state B, each gain: 0.4 V output step within 0.1% of final value, from the start of the amplifying phase | specification | at most 4 | 2.516 | 3.478 | 1.823 | 2.772 | extracted op-amp, DAC and network | met on the schematic |
| dc_gain_chop (dB) | chopper state B: op-amp open-loop DC gain, the least over the output range (out held from 0.3 to 0.7 V, vcm included) | specification | at least 66 | 74.27 | 70.28 | 75.45 | 79.03 | extracted op-amp, DAC and network | met on the schematic |
| stability_amplify_chop, gain 4 (deg) | chopper state B, each gain: loop phase margin in the amplifying phase, with the gain network and next-stage load | specification | at least 60 | 83.89 | 85.16 | 83.31 | 94.42 | extracted op-amp, DAC and network | met on the schematic |
| stability_amplify_chop, gain 8 (deg) | chopper state B, each gain: loop phase margin in the amplifying phase, with the gain network and next-stage load | specification | at least 60 | 87.79 | 88.64 | 87.47 | 94.64 | extracted op-amp, DAC and network | met on the schematic |
| stability_reset_chop, gain 4 (deg) | chopper state B, each gain: loop phase margin of the unity-gain reset in the sampling phase | specification | at least 45 | 80.65 | 75.94 | 80.98 | 90.22 | extracted op-amp, DAC and network | met on the schematic |
| stability_reset_chop, gain 8 (deg) | chopper state B, each gain: loop phase margin of the unity-gain reset in the sampling phase | specification | at least 45 | 79.15 | 74.66 | 76.94 | 81.03 | extracted op-amp, DAC and network | met on the schematic |
| stage_gain_chop | chopped: output step over input step after self-calibration, from two-sample means paired by the chopper state | specification | 3.96 to 4.04 | 3.989 | 3.988 | 3.988 | 3.991 | extracted op-amp, DAC and network | met on the schematic |
| stage_offset_chop (mV) | chopped: stage offset after self-calibration, the two-sample mean referred to the input through the gain of 4 | specification | -1 to 1 | 0.06445 to 0.1037 |  |  |  | extracted op-amp, DAC and network | met on the schematic |
| model_agreement_chop (%) | chopper state B: model 1% settling time against the transistors | specification | at most 15 | 2.661 | 0.4321 | 5.305 | 1.269 | model on the extracted op-amp, DAC and network | met on the schematic |
| held_drift_chop (mV) | gain 8, chopper state B: held output's drift from 1.5 us into the amplifying phase to its end, input at the reset level | project | at most 0.1 | 0.03519 | 0.1654 | 0.01300 | 0.06719 | extracted op-amp, DAC and network | missed on the schematic |
| saturation_margin_chop, gain 4 (mV) | chopper state B, each gain: least vds - vdsat of the devices that must be saturated, 0.7 V out | project | at least 50 | 109.2 | 85.99 | 94.28 | 95.55 | extracted op-amp, DAC and network | met on the schematic |
| saturation_margin_chop, gain 8 (mV) | chopper state B, each gain: least vds - vdsat of the devices that must be saturated, 0.7 V out | project | at least 50 | 109.2 | 84.92 | 94.28 | 95.55 | extracted op-amp, DAC and network | met on the schematic |
| offset_less_injection_chop (mV) | chopped: the stage's two-sample mean less the same samples' injection, input-referred | project | no limit | 0.01847 to 0.06019 |  |  |  | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| injection_chop (mV) | chopped: the network's injection, each sample's offset less 1.25 times its own reset level, over the pair | project | no limit | 0.04346 to 0.05085 |  |  |  | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_chopped_sd (uV) | model: standard deviation of the op-amp's two-state mean, 1000 fixed-seed samples of the second stage and the load diodes over the first stage's gain | project | no limit | 23.14 | 25.55 | 22.44 | 20.63 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_chopped_worst (uV) | model: largest two-state mean of the 1000 samples | project | no limit | 82.67 | 96.26 | 83.72 | 90.13 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_balance (uV) | model: the second stage's balance at mid code over the first stage's gain, the part of the two-state mean in every sample | project | no limit | -2.031 | -7.565 | -5.377 | 20.65 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |

<!-- end of the results table -->

The DC gain row holds the op-amp's least open-loop gain with its output held at 0.3, 0.5 and
0.7 V, the whole output range, vcm included: 70.26 dB at slow in gain 4, 69.49 dB in gain 8. The
second stage's top device has the least room at 0.3 V out when hot (24 mV over its vdsat at slow,
`saturation_margin_0v3`), which is why the load and the second stage run at a low current density
(design notes, "Open-loop gain at the 0.3 V reset level").

Gain 8 settles in 3.49 us at slow, the longest of the settling figures, against 4 us. The
minimum-settling-time tuning (Cc = 1.1 pF, Rz = 35 kohm) serves both gains and both chopper states.
In gain 4 it settles 1.46 to 1.58 times faster than the same amplifier tuned for a monotonic step
(Cc = 1.5 pF), and in gain 8 the monotonic tuning would take 4.32 us at slow, over the limit. The
sweep behind the choice is in the compensation notes (`doc/compensation.rst`); it was run on the
op-amp before its load and second stage were widened for the gain at 0.3 V out and is not rerun
here, so Cc is not known to be the least that keeps the first peak inside the band. g8 switches in
three more tail copies and the matching load units, so the supply current while clocked is
12.23 uA in gain 8 against 10.61 uA in gain 4, at tt. The specification sets the supply current at
typical; the stage runs at the other corners draw 10.30 uA (slow), 11.33 uA (fast) and 10.04 uA
(slow_cold) in gain 4 (`supply_current_corners`), all under 20 uA.

Before trim the op-amp's offset spreads with a standard deviation of 2.17 to 2.46 mV over the ten
samples at each corner (-4.80 to +3.02 mV), and every sample trims to within 0.242 mV. The held
code cancels the offset at the temperature of the search. The DAC's correction scales with
absolute temperature while the mismatch that it cancels does not, so the residual offset grows as
the temperature moves away from that of the search. To keep the offset within the specification's
+-0.8 mV, the stage must be enabled again after its temperature has moved. The model's
thousand samples spread by 1.92 to 2.29 mV before trim. Ten samples give a standard deviation only
to about 25%; a hundred transistor samples at tt (`make offsetspread`, recorded in the model notes,
"Model against the transistor samples") were last run on an earlier op-amp, before the chopper,
and are not rerun here.

The model of errors and noise (`doc/model.rst`) takes its parameters from block runs at each
corner, in each gain and chopper state, on the same extracted op-amp, DAC and network. Its 1%
settling time lies within 0.3 to 7.2% of the transistors' in gain 4, 0.6 to 4.0% in gain 8 and
0.4 to 5.3% in state B (the specification allows 15%); at 0.1% it lies within 0.2 to 7.5% in
gain 4. Over its thousand fixed-seed mismatch samples the residual offset after the search has a
standard deviation of 0.118 to 0.180 mV and at most 0.423 mV in gain 4, against 0.144 to 0.183 mV
and at most 0.242 mV over the ten transistor samples a corner. The noise of one amplified sample,
an estimate from ``.noise``, is 95 to 123 uV rms referred to the input in gain 4 and 81 to 101 uV
in gain 8. The search logic passes its testbench and reset test with no failure and no unknown
output, and the stock OpenROAD flow routes it with no violation, 97.19 ns of setup slack and
0.150 ns of hold slack at the worse of the slow and fast corners with a 5% derate (`doc/logic.rst`,
`doc/flow.rst`).

Outside the sign-off, `make crossings` runs each block's shortest bench at sixteen crossings of
the specification's ranges (tt, ss and ff at the other ends of supply and temperature, skewed
processes at low supply at both temperature ends, and passives against transistors), in both
gains and both chopper states (`doc/crossings.rst`, 2026-12-23, extracted op-amp, DAC and network).
Every row of the specification is met there. The least DC gain over the output range is 66.68 dB
(gain 8, ff, 1.08 V, 125 C), the least reset-loop margin 60.3 degrees (gain 8, ss, 1.08 V, 125 C,
bcs) and the longest settling 3.36 us (gain 8, fs, 1.08 V, 125 C). Three project rules are missed
there. The load top's saturation margin falls under 50 mV where its gate line is lowest: 8.4 and
9.8 mV at ff, 125 C (1.08 and 1.32 V), 26.9 mV at fs, 1.08 V, 125 C, and 45.9 and 47.2 mV at tt,
125 C; the price of the gain at 0.3 V out (design notes). The held drift in gain 8 reaches
0.139 mV at ff, 1.32 V, 125 C with chop low (0.122 mV there on the op-amp before its load and
second stage were widened, the same settle bench), and in state B misses 0.1 mV at four hot
crossings (0.107 to 0.127 mV), as at slow. The nominal sample's chopped mean is -0.056 mV at ff, 1.32 V,
125 C, against the +-50 uV target. The stretch residual of +-0.3 mV, which the specification sets
at typical only, is passed at tt and exceeded at six hot crossings (at most +0.461 mV, ff, 1.32 V,
125 C, nominal sample, gain 4); the binding +-0.8 mV holds at all of them. `make searchcases` (`doc/search_cases.rst`)
was last run on the op-amp before the chopper and is not rerun here.

## Chopped input

With chop high when en rises, the logic toggles chs at every rise of phi1 after done, and the
phases block turns chs into cha and chb, which swap the op-amp's inputs on the pair, the load's
diode and the second stage's tap together (state A with chs low, state B with chs high). The
first stage's offset and its flicker noise then change sign from one sample to the next, and the
mean of two consecutive samples, one in each state, holds neither. What the mean keeps is every
term that does not flip: the network's charge injection, the second stage's term (its balance,
M6's gate less the load diode's, over the first stage's gain of 34 to 37 dB) and the chopper's own
charge at each change of state, which the reset takes up before the next sample. A next stage
reads chs with each sample and averages each state-A sample with the state-B sample next to it.
Like g8, chop may change only while en is low: it is sampled when en rises, and chs stays low
until done.

In the CI run of the results table, on the extracted op-amp, DAC and network, the op-amp's offset
at the searched code lies within -0.236 to +0.242 mV in state A over the ten samples a corner and
within -0.24 to +0.36 mV in state B (the trim bench's DC points), and their two-state mean within
-0.061 to +0.083 mV, with a standard deviation of 29 to 36 uV at a corner; 9 of the 40 samples lie
outside the project's +-50 uV target (`offset_chopped`, open: see the pending list). The second
stage's balance at the searched code spreads by 1.8 to 2.0 mV and sets most of it. The model's
thousand two-state means spread by 21 to 26 uV, about seven tenths of the transistors' spread. The
whole stage, chopped, keeps its gain at 3.988 to 3.991 at the four corners, and its two-sample mean
lies within +0.064 to +0.104 mV at tt over three samples, of which the injection is 0.043 to
0.051 mV. In state B the op-amp settles in 0.98 to 2.04 us in gain 4 and 1.82 to 3.48 us in gain 8,
with 74.7 to 90.2 degrees of reset-loop margin, and holds 70.3 to 79.0 dB of DC gain over the
output range. The held output's drift in gain 8 in state B is 0.165 mV at slow against the
project's 0.1 mV (`held_drift_chop`, open): the overdamped gain-8 loop still carries the tail of its
step from the reset level, which the margins over the whole range take up.

![chopped offsets](doc/chopped.png)

## Run time

Wall time of each bench's runs in the CI run of the results table, up to eight runs at once on
eight cores, from the times of each run's command and log files in the run folder (2026-12-23). A run
in gain 8 or with chop high is a separate run of the same bench.

| Bench | Runs in a sign-off | Mean wall time a run | Longest run |
|---|---|---|---|
| stage | 21 (one at each corner in each gain and with chop high, 3 samples at tt in each) | 121 s | 145 s |
| settle (both tunings with chop low, the tuned one with chop high) | 16 | 82 s | 160 s |
| model | 12 | 115 s | 143 s |
| ac (five open-loop and loop copies a run) | 20 | 79 s | 141 s |
| trim | 48 (at each corner 10 samples, one nominal run and one run in gain 8) | 28 s | 40 s |
| startup | 4 | 3 s | 4 s |
| noise | 1 | 2 s | 2 s |
| rtl (no corners) | 1 | 33 s | 33 s |
| flow (no corners) | 1 | 75 s | 75 s |

The whole of `bash .ci/run` on a fresh clone took 1363 s of wall time on eight cores, against the
900 s that the project aims for, which it misses. The models configuration's spec check took 1098 s
and its four planted faults 231 s; the drawn blocks' configurations take a few minutes each beside
it. The runs alone add up to about 8300 s of wall time (stage 2550, ac 1580, model 1390, trim 1360,
settle 1320), so eight cores can't finish them in much under 1050 s; the chopper doubled the stage,
settle, ac and model runs that the locked rows ask for, and the ac deck holds two more open-loop
copies for the gain at 0.3 and 0.5 V out. The stage and trim search decks run their logic at
trtol 3 (design notes, "CI run time and trtol of the logic"). The first CI run on this op-amp took
1878 s while `make crossings` ran beside it on the same cores, and ended in SIGNOFF FAIL because
the nulling-resistor fault's patch no longer applied to the op-amp's comments.

## Layout

The op-amp, the trim DAC and the gain network are drawn from the kit's PCells by one KLayout script
each (`layout/opamp.py`, `layout/trimdac.py`, `layout/network.py`), which place the devices, draw
their own wires and label every port on metal. The op-amp's input pair and its self-cascode load are
common-centroid arrays with dummies at the ends, the gain-8 tail copies are interleaved with the
others, and Cc and Rz are a cap_cmim and a folded rppd. The DAC's 63 unit sources and its rounding
source sit in one common-centroid array with a ring of dummy units, each binary group spread so
that its centroid lies at the array's centre. The network's 20 capacitor units of 200 fF sit in one
array inside a ring of dummy units, Cs, Cfa and Cfb each point-symmetric about the array's centre,
with the switches and their dummies beside the array in guard rings. Each script also writes the
small picture of its layout under `doc/` (`make pictures`):

![op-amp layout](doc/opamp_layout.png)
![trim DAC layout](doc/trimdac_layout.png)
![gain network layout](doc/network_layout.png)

`make layout` writes the GDS under `build/layout`, and `make extracted` extracts capacitance with
signoff's extraction and merges the parallel units (`baytrim/reduce.py`). The drawn blocks have
sign-off configurations of their own: `signoff/opamp.toml` (DRC, LVS, extraction and the op-amp's
DC gain from the ac bench), `signoff/trimdac.toml` (the same with the DAC's range from the dac
bench) and `signoff/network.toml` (the same with the charge ratio of Cs to Cf in gain 4 from the
ratio bench, 3.994 to 3.995 at the four corners). The op-amp's ac deck holds the extracted op-amp
with the bias block, the DAC, the phases block and the network as schematics, the DAC's dac deck
the extracted DAC with the bias block and the op-amp as schematics, and the ratio deck the
extracted network alone. All three
end in SIGNOFF PASS in the run above.

## Running it

The whole stage at typical, from enable through calibration and done to several amplifying
periods, with its figures printed:

    make stage

The logic build and the tests of the measurement code and the model:

    make test

The search logic's testbench and reset test in Icarus (`doc/logic.rst`), and the logic through the
stock OpenROAD flow into `build/flow` (`doc/flow.rst`):

    make logic
    make flow

The model of errors and noise at one corner, with its block runs and the transistors' settling
beside it (`doc/model.rst`):

    make model CORNER=slow

The datasheet's results table and its plots are written from a sign-off run folder (default
`build/signoff/baytrim`):

    make datasheet RUN=build/signoff/baytrim
    make plots RUN=build/signoff/baytrim

`make plots` stops with the name of the first missing file. The offset plot needs the model's
statistics (`spec/model/CORNER/statistics.txt` in the run), and the noise plot the spectrum that the
noise bench writes (`spec/noise/tt/noise.txt`). The pictures in `doc/` come from the CI run above.
`PLOTS_OPTIONS="--leave-out offset"` (or step, step8, loops, noise, chopped) leaves a plot out and says so.

`make BENCH CORNER=NAME` runs one bench (ac, noise, settle, startup, trim, stage, model) at one corner
(tt, slow, fast, slow_cold) on the extracted op-amp, DAC and network, in every gain that the bench's
rows name. One gain or chopper setting alone is run with signoff's `at` option, for example
`signoff sim signoff/baytrim.toml settle --corner slow --at gain=8` or `--at chop=1`. The benches
take only 4 or 8 for the gain and 0 or 1 for chop, and print what they ran (`gain_setting`,
`chop_setting`). `make layout`, `make extracted` and
`make pictures` draw, extract and picture the drawn blocks. Outside CI, `make compsweep` repeats
the compensation sweep (`doc/compensation.rst`), `make crossings` the runs at the crossings of the
ranges (`doc/crossings.rst`) and `make searchcases` the trim search's forced-offset cases
(`doc/search_cases.rst`), and the last two rewrite their documents from the runs. `make
offsetspread` runs the trim bench on 100 transistor samples at tt and writes its record to
`build/offsetspread/record.txt` (the model notes quote it).

## Sign-off

The project needs the `signoff` command, which judges every bench against the specification's
limits at every corner, and the drawn blocks' DRC, LVS and extraction. There are four
configurations in `signoff/`: `baytrim.toml` (the whole stage in both gains, kind models, with the
specification's limits in `baytrim.limits.toml`), and `opamp.toml`, `trimdac.toml` and
`network.toml` (the drawn blocks alone, kind analog, with `opamp.limits.toml`, `trimdac.limits.toml`
and `network.limits.toml`). `bash .ci/run` builds everything from source, runs the tests, then
`signoff run` on each configuration, and prints `signoff/pending`, the list of what is not met or
not built yet. The last line of a sign-off run is its verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list. In the run above opamp, trimdac and network end in SIGNOFF PASS, and baytrim in SIGNOFF OPEN, with only the two pending rows missed. `signoff/pending` holds
two of the project's own rows of the chopped input, each with its best figure and its reason:
the op-amp's two-state mean against its +-50 uV target (`offset_chopped`) and the held output's
drift in gain 8 in state B (`held_drift_chop`). Every row of the specification, in both gains and
with chop high, is met.

Six faults are planted by patches to copies, and signoff must catch each: a Miller capacitor a
decade too small in the op-amp's schematic and layout (`tests/faults/miller_cap_decade.patch`,
fails the reset loop's phase margin), the nulling resistor left out of both
(`tests/faults/nulling_resistor_left_out.patch`, fails the same row and moves the model's zero into
the right half plane), one unit of the input pair's array with its gate on the other input in the
layout script (`tests/faults/opamp_pair_input_swap.patch`, fails LVS), one Cs unit of the network
wired into the Cfb group in its layout and schematic (`tests/faults/network_cs_unit_in_feedback.patch`,
fails the network's charge ratio), the search logic keeping a trial's bit on the wrong polarity
of comp (`tests/faults/sar_comp_polarity.patch`, fails the logic bench), and the chopper's state-B
output tap left on node b in the op-amp's schematic and layout, so that in state B the second
stage's gate sits on the load's diode (`tests/faults/chopper_tap_on_diode.patch`, fails the
stage's gain with chop high, 2.378 at tt against 3.96 to 4.04).

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, KLayout with the kit's PCells,
the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with its
OpenROAD and Yosys, Python 3.11 or later with numpy and matplotlib, and pytest. `.ci/run` installs
numpy, matplotlib and pytest, so every test runs there and none is skipped.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a block, the logic's ngspice side, and the top level `baytrim.spice` |
| `rtl/` | the search logic `sar.sv` and its d_cosim wrapper |
| `tb/` | the search logic's SystemVerilog testbench around a model of op-amp, DAC and read gate, and its reset test |
| `layout/` | one KLayout script a drawn block, and the extraction settings |
| `flow/` | the search logic's configuration, constraints and script for the stock OpenROAD flow |
| `benches/` | ngspice decks, the compensation sweep, the crossings and the search cases |
| `baytrim/` | Python: the ac, settle, trim and model benches, settling, loop and stage measurements, the model of errors and noise, netlist reduction, the datasheet's table and plots |
| `tests/` | pytest, own inputs in `tests/cases`, planted faults in `tests/faults` |
| `signoff/` | the sign-off configurations, the specification's limits, and the pending list |
| `doc/` | datasheet with its generated results table and plots, the model, the logic and its flow, compensation, crossings, search cases, design review, design notes, layout pictures |
