# baytrim

Baytrim is a self-trimming micropower switched-capacitor amplifier with a gain of 4 or 8, for the
always-on pressure-bridge interface of an automotive body-electronics chip. It samples its input on
φ1, amplifies on φ2 into the next stage's 1 pF sampling capacitor, and trims its own op-amp offset
with a 6-bit current DAC each time it is enabled. The static pin g8 selects the gain, and the
static pin chop chops the op-amp's first stage. It runs on
sg13_lv devices of IHP SG13G2 from one supply of 1.08 to 1.32 V at -40 to 125 °C, and draws at most
20 µA with its 1 µA reference.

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
`bash .ci/run` on a fresh clone (2026-12-22, verdict SIGNOFF PASS: every row met in both gains,
every planted fault caught). In that run the op-amp, the trim DAC and the gain network are their
extracted layouts (capacitance only, parallel units merged and dummies dropped, `make extracted`),
and the bias block, the phases block and the read gate are schematics, as they are not drawn.
signoff's notes name only those three as simulated from their SPICE netlists, and each run's cells
file holds the extracted op-amp, DAC and network. The gain-8 rows run the same benches with g8 high,
the row setting the bench's gain parameter. The offsets have 10 fixed-seed mismatch samples a corner
and the stage offset 3 at tt in each gain. held_drift, saturation_margin, bias_copy_error and the
gain-8 rows named "project" are the project's own (design rules of the plan, and the gain-4 rows
repeated in gain 8), and the project's rows with no limit are figures that are only reported.

The table below is generated from the run's values and the limits by `make datasheet RUN=FOLDER`
(`python3 -m baytrim.datasheet`), which writes the same table into the datasheet, so the two
always come from one run.

<!-- results table: written by python3 -m baytrim.datasheet from a sign-off run, edit the generator and not this table -->

Figures of the run of 2026-12-22 (baytrim), to four significant digits. A row with mismatch samples gives its least and greatest sample at each corner, and a blank cell is a corner at which the row is not held. The status is the sign-off's own, from its table of the run. The sign-off labels these rows "on the schematic", although the run simulated the extracted blocks that the source column names, and schematics of the others.

### Gain 4

| Row | Description | Set by | Limit | tt | slow | fast | slow_cold | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| settle_time (us) | 0.4 V output step within 0.1% of final value, from the start of the amplifying phase | specification | at most 4 | 1.184 | 1.790 | 0.8401 | 1.555 | extracted op-amp, DAC and network | met on the schematic |
| settle_time_stretch (us) | stretch: 0.1% settling time at typical | specification | at most 3 (stretch) | 1.184 |  |  |  | extracted op-amp, DAC and network | met on the schematic (stretch) |
| dc_gain (dB) | op-amp open-loop DC gain | specification | at least 66 | 74.04 | 70.06 | 75.84 | 75.84 | extracted op-amp, DAC and network | met on the schematic |
| stability_amplify (deg) | loop phase margin in the amplifying phase, with the gain network and next-stage load | specification | at least 60 | 80.77 | 81.70 | 80.67 | 90.68 | extracted op-amp, DAC and network | met on the schematic |
| stability_reset (deg) | loop phase margin of the unity-gain reset in the sampling phase | specification | at least 45 | 72.04 | 65.77 | 74.36 | 83.31 | extracted op-amp, DAC and network | met on the schematic |
| noise (nV/rtHz) | op-amp input-referred noise density at 100 kHz | specification | at most 120 | 71.00 |  |  |  | extracted op-amp and DAC | met on the schematic |
| offset_trimmed (mV) | op-amp input offset at the code that the search selects | specification | -0.8 to 0.8 | -0.1976 to 0.2707 | -0.2239 to 0.2232 | -0.1676 to 0.1748 | -0.1800 to 0.1772 | extracted op-amp, DAC and network | met on the schematic |
| offset_trimmed_stretch (mV) | stretch: residual offset at typical | specification | -0.3 to 0.3 (stretch) | -0.1976 to 0.2707 |  |  |  | extracted op-amp, DAC and network | met on the schematic (stretch) |
| trim_range_down (mV) | largest negative input-offset correction of the DAC, from mid code | specification | at least 8 | 15.36 | 19.57 | 12.89 | 13.07 | extracted op-amp, DAC and network | met on the schematic |
| trim_range_up (mV) | largest positive input-offset correction of the DAC, from mid code | specification | at least 8 | 15.85 | 20.18 | 13.30 | 13.49 | extracted op-amp, DAC and network | met on the schematic |
| done_time (us) | done rises after enable, whole stage on transistors | specification | at most 800 | 585.1 | 585.1 | 585.1 | 585.1 | extracted op-amp, DAC and network | met on the schematic |
| supply_current (uA) | mean supply current while clocked, bench reference included | specification | at most 20 | 10.60 |  |  |  | extracted op-amp, DAC and network | met on the schematic |
| stage_gain | output step over input step after self-calibration | specification | 3.96 to 4.04 | 3.990 | 3.987 | 3.990 | 3.992 | extracted op-amp, DAC and network | met on the schematic |
| stage_offset (mV) | stage offset after self-calibration, referred to the input through the gain of 4 | specification | -1 to 1 | -0.005754 to 0.2851 |  |  |  | extracted op-amp, DAC and network | met on the schematic |
| startup (us) | every bias current within 5% of its final value after enable | specification | at most 20 | 9.924 | 10.21 | 9.101 | 11.26 | extracted op-amp and DAC | met on the schematic |
| model_agreement (%) | model 1% settling time against the transistors | specification | at most 15 | 8.712 | 6.148 | 11.92 | 4.521 | model on the extracted op-amp, DAC and network | met on the schematic |
| logic_bench | self-checking bench of the search logic around its model | specification | at most 0 | 0.000 |  |  |  | logic | met |
| logic_reset | outputs unknown after reset in Icarus | specification | at most 0 | 0.000 |  |  |  | logic | met |
| flow_violations | routing and DRC violations after the stock flow | specification | at most 0 | 0.000 |  |  |  | logic | met |
| flow_setup (ns) | worst setup slack, slow and fast corners, 5% derate | specification | at least 0 | 97.68 |  |  |  | logic | met |
| flow_hold (ns) | worst hold slack, slow and fast corners, 5% derate | specification | at least 0 | 0.1673 |  |  |  | logic | met |
| settle_time_1pct (us) | 1% settling time of the 0.4 V step, for the model's comparison | project | no limit | 0.8745 | 1.289 | 0.6284 | 1.052 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| settle_time_monotonic (us) | 0.1% settling time of the same amplifier tuned for a monotonic step | project | no limit | 1.933 | 2.813 | 1.415 | 2.403 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| settle_reduction | monotonic settling time over minimum settling time | project | no limit | 1.633 | 1.572 | 1.684 | 1.545 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| damping | damping of the amplifying loop's dominant pole pair, 1/(2\|H\|) where the closed loop H = T/(1 + T) of the double-injection loop gain T reaches -90 degrees | project | no limit | 1.302 | 1.393 | 1.276 | 3.769 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| static_gain_error (%) | static gain error of the closed loop, 1/(1 + A0 beta) | project | no limit | 0.1003 | 0.1582 | 0.08160 | 0.08158 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| offset_untrimmed (mV) | op-amp input offset at mid code, before trim | project | no limit | -2.927 to 2.984 | -2.501 to 2.996 | -3.159 to 3.075 | -3.177 to 2.716 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| injection (mV) | stage offset less 1.25 times the op-amp offset at the same code, input-referred | project | no limit | 0.05175 to 0.05816 |  |  |  | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| supply_current_done (uA) | mean supply current after done, bench reference included | project | no limit | 10.24 |  |  |  | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_settle_time_1pct (us) | model: 1% settling time of the 0.4 V step, slewing and then the fitted loop's two poles and zero | project | no limit | 0.9507 | 1.369 | 0.7034 | 1.099 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_gain_error (%) | model: static gain error 1/(1 + A0 beta) | project | no limit | 0.1003 | 0.1582 | 0.08160 | 0.08158 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_offset_spread (mV) | model: standard deviation of the offset before trim, 1000 fixed-seed samples from the kit's Pelgrom coefficients | project | no limit | 2.103 | 2.017 | 2.137 | 2.217 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_residual_spread (mV) | model: standard deviation of the residual offset after the search, same 1000 samples | project | no limit | 0.1444 | 0.1843 | 0.1196 | 0.1239 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_residual_worst (mV) | model: largest residual offset of the 1000 samples | project | no limit | 0.3359 | 0.3751 | 0.2685 | 0.2534 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_trim_yield (%) | model: share of the 1000 samples with a residual offset within 0.8 mV | project | no limit | 100.0 | 100.0 | 100.0 | 100.0 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_stage_yield (%) | model: share of the 1000 samples with a stage offset within 1.0 mV, injection from the same corner's settle run | project | no limit | 100.0 | 100.0 | 100.0 | 100.0 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| stage_noise_estimate (uV) | estimate from .noise, not a periodic noise analysis: input-referred rms noise of one amplified sample (kT/C terms and the op-amp's density through the closed loop) | project | no limit | 104.9 | 117.9 | 95.93 | 91.62 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| held_drift (mV) | held output's drift from 1.5 us into the amplifying phase to its end, input at the reset level; a quarter of the 0.1% band | project | at most 0.1 | 0.01005 | 0.01916 | 0.001052 | 0.01524 | extracted op-amp, DAC and network | met on the schematic |
| saturation_margin (mV) | least vds - vdsat of the devices that must be saturated (op-amp, bias outputs, DAC units and cascodes), 0.7 V out | project | at least 50 | 109.2 | 109.2 | 94.28 | 95.54 | extracted op-amp, DAC and network | met on the schematic |
| bias_copy_error (mV) | largest difference of an output self-cascode bottom's drain from the input's | project | at most 10 | 5.556 | 6.190 | 5.430 | 2.929 | extracted op-amp, DAC and network | met on the schematic |

### Gain 8

| Row | Description | Set by | Limit | tt | slow | fast | slow_cold | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| settle_time_gain8 (us) | gain 8: 0.4 V output step within 0.1% of final value, from the start of the amplifying phase | specification | at most 4 | 2.403 | 3.370 | 1.741 | 2.680 | extracted op-amp, DAC and network | met on the schematic |
| stability_amplify_gain8 (deg) | gain 8: loop phase margin in the amplifying phase, with the gain network and next-stage load | specification | at least 60 | 85.40 | 86.12 | 85.31 | 91.99 | extracted op-amp, DAC and network | met on the schematic |
| stability_reset_gain8 (deg) | gain 8: loop phase margin of the unity-gain reset in the sampling phase | specification | at least 45 | 69.77 | 61.43 | 72.77 | 83.74 | extracted op-amp, DAC and network | met on the schematic |
| stage_gain_gain8 | gain 8: output step over input step after self-calibration | specification | 7.92 to 8.08 | 7.969 | 7.958 | 7.971 | 7.976 | extracted op-amp, DAC and network | met on the schematic |
| stage_offset_gain8 (mV) | gain 8: stage offset after self-calibration, referred to the input through the gain of 8 | specification | -1 to 1 | 0.02432 to 0.1517 |  |  |  | extracted op-amp, DAC and network | met on the schematic |
| model_agreement_gain8 (%) | gain 8: model 1% settling time against the transistors | specification | at most 15 | 0.8557 | 0.2306 | 1.541 | 1.474 | model on the extracted op-amp, DAC and network | met on the schematic |
| held_drift_gain8 (mV) | gain 8: held output's drift from 1.5 us into the amplifying phase to its end, input at the reset level; a quarter of the 0.1% band | project | at most 0.1 | 0.01628 | 0.05618 | 0.01956 | 0.04073 | extracted op-amp, DAC and network | met on the schematic |
| saturation_margin_gain8 (mV) | gain 8: least vds - vdsat of the devices that must be saturated, the gain-8 tail copies included, 0.7 V out | project | at least 50 | 109.2 | 130.2 | 94.28 | 95.54 | extracted op-amp, DAC and network | met on the schematic |
| dc_gain_gain8 (dB) | gain 8: op-amp open-loop DC gain, with the gain-8 tail and load units switched in | project | at least 66 | 73.19 | 69.47 | 74.94 | 75.36 | extracted op-amp, DAC and network | met on the schematic |
| trim_range_down_gain8 (mV) | gain 8: largest negative input-offset correction of the DAC, from mid code | project | at least 8 | 11.84 | 14.94 | 10.02 | 10.16 | extracted op-amp, DAC and network | met on the schematic |
| trim_range_up_gain8 (mV) | gain 8: largest positive input-offset correction of the DAC, from mid code | project | at least 8 | 12.22 | 15.41 | 10.34 | 10.49 | extracted op-amp, DAC and network | met on the schematic |
| supply_current_gain8 (uA) | gain 8: mean supply current while clocked, bench reference included | project | no limit | 12.23 |  |  |  | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| injection_gain8 (mV) | gain 8: stage offset less 1.25 times the op-amp offset at the same code, input-referred | project | no limit | 0.04906 to 0.05513 |  |  |  | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| static_gain_error_gain8 (%) | gain 8: static gain error of the closed loop, 1/(1 + A0 beta) | project | no limit | 0.2207 | 0.3376 | 0.1805 | 0.1719 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| damping_gain8 | gain 8: damping of the amplifying loop's dominant pole pair, as for gain 4 | project | no limit | 1.896 | 2.058 | 1.860 | 5.930 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| settle_time_1pct_gain8 (us) | gain 8: 1% settling time of the 0.4 V step, for the model's comparison | project | no limit | 1.611 | 2.281 | 1.197 | 1.754 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| settle_time_monotonic_gain8 (us) | gain 8: 0.1% settling time of the same amplifier tuned for a monotonic step | project | no limit | 3.327 | 4.256 | 2.505 | 3.519 | extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_settle_time_1pct_gain8 (us) | gain 8: model's 1% settling time of the 0.4 V step | project | no limit | 1.625 | 2.276 | 1.215 | 1.728 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_residual_worst_gain8 (mV) | gain 8: model's largest residual offset of the 1000 samples | project | no limit | 0.2717 | 0.2704 | 0.2477 | 0.2054 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| model_stage_yield_gain8 (%) | gain 8: model's share of the 1000 samples with a stage offset within 1.0 mV | project | no limit | 100.0 | 100.0 | 100.0 | 100.0 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |
| stage_noise_estimate_gain8 (uV) | gain 8: estimate from .noise, not a periodic noise analysis: input-referred rms noise of one amplified sample | project | no limit | 87.51 | 98.03 | 79.83 | 76.43 | model on the extracted op-amp, DAC and network | measured on the schematic (stretch) |

<!-- end of the results table -->

Gain 8 settles in 3.37 us at slow, the longest of the eight settling figures, against 4 us. The
minimum-settling-time tuning (Cc = 1.1 pF, Rz = 25 kohm) serves both gains. In gain 4 it settles
1.55 to 1.68 times faster than the same amplifier tuned for a monotonic step (Cc = 1.5 pF), and in
gain 8 the monotonic tuning would take 4.26 us at slow, over the limit. The sweep behind the choice
is in the compensation notes (`doc/compensation.rst`). g8 switches in three more tail copies and
the matching load units, so the supply current while clocked is 12.23 uA in gain 8 against
10.60 uA in gain 4, at tt.

Before trim the op-amp's offset spreads with a standard deviation of 1.92 to 2.10 mV over the ten
samples at each corner, and every sample trims to within 0.271 mV. The model's thousand samples
spread by 2.02 to 2.22 mV before trim. A hundred transistor samples at tt, outside the sign-off
(`make offsetspread`, recorded in the model notes, "Model against the transistor samples"), are the
comparison that can tell the two apart, since ten samples give a standard deviation only to about
25%. They spread by 2.31 mV before trim (95% interval 2.03 to 2.68 mV), which holds the model's
2.10 mV at tt, and by 0.135 mV after the search, every one within -0.239 to +0.278 mV.

The model of errors and noise (`doc/model.rst`) takes its parameters from block runs at each
corner and in each gain on the same extracted op-amp, DAC and network. Its 1% settling time lies
within 4.5 to 11.9% of the transistors' in gain 4 and within 0.2 to 1.5% in gain 8 (the
specification allows 15%). Over its thousand fixed-seed mismatch samples the residual offset after
the search has a standard deviation of 0.120 to 0.184 mV and at most 0.375 mV in gain 4, against
0.105 to 0.151 mV and at most 0.271 mV over the ten transistor samples a corner. The noise of one
amplified sample, an estimate from ``.noise``, is 92 to 118 uV rms referred to the input in gain 4
and 76 to 98 uV in gain 8. The search logic passes its testbench and reset test with no failure and
no unknown output, and through the stock OpenROAD flow it routes with no violation, with 97.7 ns of
setup slack and 0.167 ns of hold slack at the worse of the slow and fast corners with a 5% derate
(`doc/logic.rst`, `doc/flow.rst`).

Outside the sign-off, `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges, skewed processes at low supply and both temperature ends included, in both
gains (`doc/crossings.rst`), and `make searchcases` runs the trim bench with forced offsets at the
search's decision levels and over two LSBs at slow and fast, in both gains
(`doc/search_cases.rst`). Both run on the extracted op-amp, DAC and network. At the eight crossings every
figure meets its bound in both gains. The least saturation margin is 58.8 mV (gain 4, sf, 1.08 V,
125 C) against the 50 mV rule, the least DC gain 67.8 dB, the least reset-loop margin 50.2 degrees
and the longest settling 3.24 us (both gain 8), and the largest held drift 0.098 mV (gain 8, fs,
1.08 V, 125 C) against 0.1 mV. The search cases leave a worst residual of 0.327 mV in gain 4 and 0.293 mV in gain
8, both at slow, against 0.8 mV.

## Run time

Wall time of each bench's runs in the CI run of the results table, eight runs at once on eight cores, from the
times of each run's command and log files in the run folder (2026-12-22). A run in gain 8 is a
separate run of the same bench.

| Bench | Runs in a sign-off | Mean wall time a run | Longest run |
|---|---|---|---|
| stage | 14 (one at each corner in each gain, 3 samples at tt in each gain) | 110 s | 119 s |
| settle (both tunings) | 8 | 80 s | 95 s |
| model | 8 | 59 s | 63 s |
| ac | 8 | 30 s | 42 s |
| trim | 48 (at each corner 10 samples, one nominal run and one run in gain 8) | 23 s | 30 s |
| startup | 4 | 3 s | 3 s |
| noise | 1 | 1 s | 1 s |
| rtl (no corners) | 1 | 26 s | 26 s |
| flow (no corners) | 1 | 61 s | 61 s |

The whole of `bash .ci/run` on a fresh clone took 613 s of wall time on eight cores. The four
configurations run at once. The models configuration's spec check took 540 s and its three planted
faults 48 s, and each drawn block's configuration about a minute at most. Two earlier runs of the
same CI that day took 729 s (before the last change to the netlist reduction) and 577 s, and the
last gave the same figures as this one.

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
ratio bench, 3.994 to 3.995 at the four corners). All three end in SIGNOFF PASS in the run above.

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
`PLOTS_OPTIONS="--leave-out offset"` (or noise, step, loops) leaves a plot out and says so.

`make BENCH CORNER=NAME` runs one bench (ac, noise, settle, startup, trim, stage, model) at one corner
(tt, slow, fast, slow_cold) on the extracted op-amp, DAC and network, in every gain that the bench's
rows name. One gain alone is run with signoff's `at` option, for example
`signoff sim signoff/baytrim.toml settle --corner slow --at gain=8`. The benches take only 4 or 8
and print the gain they ran (`gain_setting`). `make layout`, `make extracted` and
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
off. `SIGNOFF OPEN` means that everything that failed is on the pending list. In the run above all
four configurations end in SIGNOFF PASS. `signoff/pending` holds one part not built yet, the
specification's chopped input, and no row.

Five faults are planted by patches to copies, and signoff must catch each: a Miller capacitor a
decade too small in the op-amp's schematic and layout (`tests/faults/miller_cap_decade.patch`,
fails the reset loop's phase margin), the nulling resistor left out of both
(`tests/faults/nulling_resistor_left_out.patch`, fails the same row and moves the model's zero into
the right half plane), one unit of the input pair's array with its gate on the other input in the
layout script (`tests/faults/opamp_pair_input_swap.patch`, fails LVS), one Cs unit of the network
wired into the Cfb group in its layout and schematic (`tests/faults/network_cs_unit_in_feedback.patch`,
fails the network's charge ratio), and the search logic keeping a trial's bit on the wrong polarity
of comp (`tests/faults/sar_comp_polarity.patch`, fails the logic bench).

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
