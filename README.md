# baytrim

Baytrim is a self-trimming micropower switched-capacitor amplifier with a gain of 4 or 8, for the
always-on pressure-bridge interface of an automotive body-electronics chip. It samples its input on
φ1, amplifies on φ2 into the next stage's 1 pF sampling capacitor, and trims its own op-amp offset
with a 6-bit current DAC each time it is enabled. The static pin g8 selects the gain. It runs on
sg13_lv devices of IHP SG13G2 from one supply of 1.08 to 1.32 V at -40 to 125 °C, and draws at most
20 µA with its 1 µA reference.

```
            iref ──► bias ──vbp, vbpc, vbpd─┬─────────────────────┬──────────────┐
                                            ▼                     ▼              │
 vin ──►┌──────────────┐  inn   ┌──────────────────┐  out        │              │
 vcm ──►│   network    │───────►│      opamp       │──────┬──────┼──► out ──► next stage (1 pF)
        │ Cs=16Cu      │◄───────│  Miller, Cc + Rz │      │      │
        │ Cfa=Cfb=2Cu  │  inp   │  g8: tail, load  │      │      │
        └──────▲───────┘        └──▲────▲─────▲────┘      │      │
               │ switch drives  g8 │trima│trimb│          │      │
        ┌──────┴───────┐           │  ┌──┴─────┴──┐       │      │
 phi1 ─►│    phases    │───────────┘  │  trimdac  │◄──────┼──────┘
 phi2 ─►│ early/late φ1│              └─────▲─────┘       ▼
 g8 ───►│ gain gates   │◄── cal, zero  code[5:0]     readgate (NAND2 with cal)
        └──────────────┘          │         │              │ comp
                                  └───  sar (SystemVerilog) ◄┘ ──► done
                                            ▲ clk = phi1, en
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
`bash .ci/run` on a fresh clone (2026-12-22, verdict SIGNOFF PASS: every row met, every planted
fault caught, nothing pending). In that run the op-amp and the trim DAC are their extracted layouts
(capacitance only, parallel units merged and dummies dropped, `make extracted`), and the bias
block, the gain network and the read gate are schematics, as they are not drawn yet. signoff's notes
name only the bias block, the network and the read gate as simulated from their SPICE netlists,
and each run's cells file holds the extracted op-amp and DAC. The offsets have 10 fixed-seed
mismatch samples a corner and the stage offset 3 at tt. held_drift, saturation_margin and
bias_copy_error are the project's own rows (design rules of the plan), and the project's rows with
no limit are figures that are only reported.

The table below is generated from the run's values and the limits by `make datasheet RUN=FOLDER`
(`python3 -m baytrim.datasheet`), which writes the same table into the datasheet, so the two
always come from one run.

<!-- results table: written by python3 -m baytrim.datasheet from a sign-off run, edit the generator and not this table -->

Figures of the run of 2026-12-22 (baytrim), to four significant digits. A row with mismatch samples gives its least and greatest sample at each corner, and a blank cell is a corner at which the row is not held. The status is the sign-off's own, from its table of the run. The sign-off labels these rows "on the schematic", although the run simulated the extracted blocks that the source column names, and schematics of the others.

| Row | Description | Set by | Limit | tt | slow | fast | slow_cold | Source | Status |
|---|---|---|---|---|---|---|---|---|---|
| settle_time (us) | 0.4 V output step within 0.1% of final value, from the start of the amplifying phase | specification | at most 4 | 1.069 | 1.550 | 0.7692 | 1.288 | extracted op-amp and DAC | met on the schematic |
| settle_time_stretch (us) | stretch: 0.1% settling time at typical | specification | at most 3 (stretch) | 1.069 |  |  |  | extracted op-amp and DAC | met on the schematic (stretch) |
| dc_gain (dB) | op-amp open-loop DC gain | specification | at least 66 | 74.09 | 69.89 | 75.90 | 75.78 | extracted op-amp and DAC | met on the schematic |
| stability_amplify (deg) | loop phase margin in the amplifying phase, with the gain network and next-stage load | specification | at least 60 | 81.05 | 80.87 | 81.37 | 88.68 | extracted op-amp and DAC | met on the schematic |
| stability_reset (deg) | loop phase margin of the unity-gain reset in the sampling phase | specification | at least 45 | 77.54 | 69.69 | 80.84 | 90.06 | extracted op-amp and DAC | met on the schematic |
| noise (nV/rtHz) | op-amp input-referred noise density at 100 kHz | specification | at most 120 | 71.60 |  |  |  | extracted op-amp and DAC | met on the schematic |
| offset_trimmed (mV) | op-amp input offset at the code that the search selects | specification | -0.8 to 0.8 | -0.1582 to 0.2256 | -0.2087 to 0.2611 | -0.1371 to 0.2089 | -0.2076 to 0.1513 | extracted op-amp and DAC | met on the schematic |
| offset_trimmed_stretch (mV) | stretch: residual offset at typical | specification | -0.3 to 0.3 (stretch) | -0.1582 to 0.2256 |  |  |  | extracted op-amp and DAC | met on the schematic (stretch) |
| trim_range_down (mV) | largest negative input-offset correction of the DAC, from mid code | specification | at least 8 | 13.51 | 17.35 | 11.24 | 11.39 | extracted op-amp and DAC | met on the schematic |
| trim_range_up (mV) | largest positive input-offset correction of the DAC, from mid code | specification | at least 8 | 13.93 | 17.89 | 11.60 | 11.76 | extracted op-amp and DAC | met on the schematic |
| done_time (us) | done rises after enable, whole stage on transistors | specification | at most 800 | 585.1 | 585.1 | 585.1 | 585.1 | extracted op-amp and DAC | met on the schematic |
| supply_current (uA) | mean supply current while clocked, bench reference included | specification | at most 20 | 10.60 |  |  |  | extracted op-amp and DAC | met on the schematic |
| stage_gain | output step over input step after self-calibration | specification | 3.96 to 4.04 | 3.996 | 3.992 | 3.996 | 3.997 | extracted op-amp and DAC | met on the schematic |
| stage_offset (mV) | stage offset after self-calibration, referred to the input through the gain of 4 | specification | -1 to 1 | -0.1271 to 0.3543 |  |  |  | extracted op-amp and DAC | met on the schematic |
| startup (us) | every bias current within 5% of its final value after enable | specification | at most 20 | 9.924 | 10.21 | 9.100 | 11.26 | extracted op-amp and DAC | met on the schematic |
| model_agreement (%) | model 1% settling time against the transistors | specification | at most 15 | 6.661 | 5.356 | 8.122 | 2.115 | model on the extracted op-amp and DAC | met on the schematic |
| logic_bench | self-checking bench of the search logic around its model | specification | at most 0 | 0.000 |  |  |  | logic | met |
| logic_reset | outputs unknown after reset in Icarus | specification | at most 0 | 0.000 |  |  |  | logic | met |
| flow_violations | routing and DRC violations after the stock flow | specification | at most 0 | 0.000 |  |  |  | logic | met |
| flow_setup (ns) | worst setup slack, slow and fast corners, 5% derate | specification | at least 0 | 97.68 |  |  |  | logic | met |
| flow_hold (ns) | worst hold slack, slow and fast corners, 5% derate | specification | at least 0 | 0.1673 |  |  |  | logic | met |
| settle_time_1pct (us) | 1% settling time of the 0.4 V step, for the model's comparison | project | no limit | 0.7915 | 1.129 | 0.5795 | 0.8870 | extracted op-amp and DAC | measured on the schematic (stretch) |
| settle_time_monotonic (us) | 0.1% settling time of the same amplifier tuned for a monotonic step | project | no limit | 1.715 | 2.432 | 1.252 | 1.881 | extracted op-amp and DAC | measured on the schematic (stretch) |
| settle_reduction | monotonic settling time over minimum settling time | project | no limit | 1.605 | 1.570 | 1.627 | 1.460 | extracted op-amp and DAC | measured on the schematic (stretch) |
| damping | damping of the amplifying loop's dominant pole pair, 1/(2\|H\|) where the closed loop H = T/(1 + T) of the double-injection loop gain T reaches -90 degrees | project | no limit | 1.324 | 1.312 | 1.336 | 5.724 | extracted op-amp and DAC | measured on the schematic (stretch) |
| static_gain_error (%) | static gain error of the closed loop, 1/(1 + A0 beta) | project | no limit | 0.09896 | 0.1602 | 0.08020 | 0.08149 | extracted op-amp and DAC | measured on the schematic (stretch) |
| offset_untrimmed (mV) | op-amp input offset at mid code, before trim | project | no limit | -7.921 to 2.274 | -7.817 to 2.456 | -7.800 to 2.230 | -8.463 to 1.956 | extracted op-amp and DAC | measured on the schematic (stretch) |
| injection (mV) | stage offset less 1.25 times the op-amp offset at the same code, input-referred | project | no limit | 0.02394 to 0.09049 |  |  |  | extracted op-amp and DAC | measured on the schematic (stretch) |
| supply_current_done (uA) | mean supply current after done, bench reference included | project | no limit | 10.24 |  |  |  | extracted op-amp and DAC | measured on the schematic (stretch) |
| model_settle_time_1pct (us) | model: 1% settling time of the 0.4 V step, slewing and then the fitted loop's two poles and zero | project | no limit | 0.8442 | 1.190 | 0.6265 | 0.9057 | model on the extracted op-amp and DAC | measured on the schematic (stretch) |
| model_gain_error (%) | model: static gain error 1/(1 + A0 beta) | project | no limit | 0.09896 | 0.1602 | 0.08020 | 0.08149 | model on the extracted op-amp and DAC | measured on the schematic (stretch) |
| model_offset_spread (mV) | model: standard deviation of the offset before trim, 1000 fixed-seed samples from the kit's Pelgrom coefficients | project | no limit | 2.071 | 2.015 | 2.087 | 2.151 | model on the extracted op-amp and DAC | measured on the schematic (stretch) |
| model_residual_spread (mV) | model: standard deviation of the residual offset after the search, same 1000 samples | project | no limit | 0.1260 | 0.1597 | 0.1054 | 0.1059 | model on the extracted op-amp and DAC | measured on the schematic (stretch) |
| model_residual_worst (mV) | model: largest residual offset of the 1000 samples | project | no limit | 0.2646 | 0.3208 | 0.2791 | 0.2326 | model on the extracted op-amp and DAC | measured on the schematic (stretch) |
| model_trim_yield (%) | model: share of the 1000 samples with a residual offset within 0.8 mV | project | no limit | 100.0 | 100.0 | 100.0 | 100.0 | model on the extracted op-amp and DAC | measured on the schematic (stretch) |
| model_stage_yield (%) | model: share of the 1000 samples with a stage offset within 1.0 mV, injection from the same corner's settle run | project | no limit | 100.0 | 100.0 | 100.0 | 100.0 | model on the extracted op-amp and DAC | measured on the schematic (stretch) |
| stage_noise_estimate (uV) | estimate from .noise, not a periodic noise analysis: input-referred rms noise of one amplified sample (kT/C terms and the op-amp's density through the closed loop) | project | no limit | 119.8 | 134.6 | 109.1 | 102.4 | model on the extracted op-amp and DAC | measured on the schematic (stretch) |
| held_drift (mV) | held output's drift from 1.5 us into the amplifying phase to its end, input at the reset level; a quarter of the 0.1% band | project | at most 0.1 | 0.002160 | 0.01241 | 0.02490 | 0.01059 | extracted op-amp and DAC | met on the schematic |
| saturation_margin (mV) | least vds - vdsat of the devices that must be saturated (op-amp, bias outputs, DAC units and cascodes), 0.7 V out | project | at least 50 | 109.2 | 93.36 | 94.28 | 95.54 | extracted op-amp and DAC | met on the schematic |
| bias_copy_error (mV) | largest difference of an output self-cascode bottom's drain from the input's | project | at most 10 | 5.556 | 6.190 | 5.430 | 2.929 | extracted op-amp and DAC | met on the schematic |

<!-- end of the results table -->

The minimum-settling-time tuning (Cc = 1.1 pF, Rz = 25 kohm) settles 1.46 to 1.63 times faster
than the same amplifier tuned for a monotonic step (Cc = 1.5 pF), on the extracted op-amp. The
sweep behind the choice, on the schematic, is in the compensation notes (`doc/compensation.rst`).
The offset before trim spreads more than the plan's 0.9 mV (standard deviation 2.7 to 2.8 mV over
the ten samples at each corner), mostly from the 2 um2 bottoms of the self-cascode load and
the 5 um2 input pair that keeps the held output still (design notes, "Offset spread of the smaller
pair and load"). Every sample still trims to within 0.261 mV.

The model of errors and noise (`doc/model.rst`) takes its parameters from block runs at each
corner on the same extracted op-amp and DAC, and its 1% settling time lies within 2.1 to 8.1% of
the transistors' (the specification allows 15%). Over its thousand fixed-seed mismatch samples the
residual offset after the search has a standard deviation of 0.105 to 0.160 mV and at most
0.321 mV, against 0.117 to 0.146 mV and at most 0.261 mV over the ten transistor samples a corner.
Before trim the model's spread (2.0 to 2.15 mV) is narrower than the transistors' (2.7 to 2.8 mV,
model notes, "Model against the transistor samples"). The noise of one amplified sample, an
estimate from ``.noise``, is 102 to 135 uV rms referred to the input. The search logic passes its
testbench and reset test with no failure and no unknown output, and through the stock OpenROAD
flow it routes with no violation, with 97.7 ns of setup slack and 0.167 ns of hold slack at the
worse of the slow and fast corners with a 5% derate (`doc/logic.rst`, `doc/flow.rst`).

Outside the sign-off, `make crossings` runs each block's shortest bench at the crossings of the
specification's ranges (`doc/crossings.rst`: no figure misses its bound there), and `make searchcases` runs the
trim bench with forced offsets at the search's decision levels and over two LSBs at slow and fast
(`doc/search_cases.rst`: worst residual 0.303 mV, at slow, against 0.8 mV). Both
run on the extracted op-amp and DAC.

## Run time

CPU time of one run of each bench at the slow corner (noise at tt, its only corner), measured
with `signoff sim signoff/baytrim.toml BENCH --corner slow --samples 0` under `/usr/bin/time`,
on the extracted op-amp and DAC, up to six runs at once on eight cores (2026-12-22). The sign-off run makes the runs listed, eight at
once on eight cores.

| Bench | CPU time at slow | Runs in a sign-off |
|---|---|---|
| ac | 13 s | 4 |
| noise | 3 s (tt) | 1 |
| settle (both tunings) | 53 s | 4 |
| startup | 5 s | 4 |
| trim | 19 s | 44 (10 samples and one nominal run at each corner) |
| stage | 154 s | 7 (one at each corner, 3 samples at tt) |
| model | 44 s | 4 |
| rtl (no corners) | 29 s | 1 |
| flow (no corners) | 73 s | 1 |

The model row was measured the same way on 2026-12-22, and the rtl and flow rows, which have no
corners, with `signoff sim` at tt. The whole of `bash .ci/run` on a fresh clone took 465 s of wall
time on eight cores, of which the models configuration's spec check took 384 s and its three
planted faults 37 s, and each drawn block's configuration under 30 s.

## Layout

The op-amp and the trim DAC are drawn from the kit's PCells by one KLayout script each
(`layout/opamp.py`, `layout/trimdac.py`), which place the devices, draw their own wires and label
every port on metal. The op-amp's input pair and its self-cascode load are common-centroid arrays
with dummies at the ends, and Cc and Rz are a cap_cmim and a folded rppd. The DAC's 63 unit sources
and its rounding source sit in one common-centroid array with a ring of dummy units, each binary
group spread so that its centroid lies at the array's centre. Each script also writes the small
picture of its layout under `doc/` (`make pictures`):

![op-amp layout](doc/opamp_layout.png)
![trim DAC layout](doc/trimdac_layout.png)

`make layout` writes the GDS under `build/layout`, and `make extracted` extracts capacitance with
signoff's extraction and merges the parallel units (`baytrim/reduce.py`). The drawn blocks have
sign-off configurations of their own, `signoff/opamp.toml` (DRC, LVS, extraction and the op-amp's
DC gain from the ac bench) and `signoff/trimdac.toml` (the same with the DAC's range from the dac
bench); both end in SIGNOFF PASS in the run above.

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
(tt, slow, fast, slow_cold) on the extracted op-amp and DAC. `make layout`, `make extracted` and
`make pictures` draw, extract and picture the drawn blocks. Outside CI, `make compsweep` repeats
the compensation sweep (`doc/compensation.rst`), `make crossings` the runs at the crossings of the
ranges (`doc/crossings.rst`) and `make searchcases` the trim search's forced-offset cases
(`doc/search_cases.rst`); the last two rewrite their documents from the runs.

## Sign-off

The project needs the `signoff` command, which judges every bench against the specification's
limits at every corner, and the drawn blocks' DRC, LVS and extraction. There are three
configurations in `signoff/`: `baytrim.toml` (the whole stage, kind models, with the
specification's limits in `baytrim.limits.toml`), `opamp.toml` and `trimdac.toml` (the drawn
blocks alone, kind analog, with `opamp.limits.toml` and `trimdac.limits.toml`). `bash .ci/run`
builds everything from source, runs the tests, then `signoff run` on each configuration, and prints
`signoff/pending`, the list of what is not met or not built yet. The last line of a sign-off run is
its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list. In the run above all three configurations end in SIGNOFF PASS, and
`signoff/pending` holds nothing.

Four faults are planted by patches to copies, and signoff must catch each: a Miller capacitor a
decade too small in the op-amp's schematic and layout (`tests/faults/miller_cap_decade.patch`,
fails the reset loop's phase margin), the nulling resistor left out of both
(`tests/faults/nulling_resistor_left_out.patch`, fails the same row and moves the model's zero into
the right half plane), one unit of the input pair's array with its gate on the other input in the
layout script (`tests/faults/opamp_pair_input_swap.patch`, fails LVS), and the search logic keeping
a trial's bit on the wrong polarity of comp (`tests/faults/sar_comp_polarity.patch`, fails the
logic bench).

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, KLayout with the kit's PCells,
the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with its
OpenROAD and Yosys, Python 3.11 or later with numpy, and pytest, which `.ci/run` installs.
matplotlib (`python3 -m pip install matplotlib`) is needed only by `make plots`, which draws the
datasheet's pictures. CI does not install it, so the one test that draws a picture is skipped
there and says so.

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
