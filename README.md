# baytrim

Baytrim is a self-trimming micropower switched-capacitor amplifier with a gain of 4, for the
always-on pressure-bridge interface of an automotive body-electronics chip. It samples its input on
φ1, amplifies on φ2 into the next stage's 1 pF sampling capacitor, and trims its own op-amp offset
with a 6-bit current DAC each time it is enabled. It runs on sg13_lv devices of IHP SG13G2 from one
supply of 1.08 to 1.32 V at -40 to 125 °C, and draws at most 20 µA with its 1 µA reference.

```
            iref ──► bias ──vbp, vbpc, vbpd─┬──────────────┬──────────────┐
                                            ▼              ▼              │
 vin ──►┌─────────┐  inn   ┌──────────────────┐  out       │              │
 vcm ──►│ network │───────►│      opamp       │──────┬─────┼──► out ──► next stage (1 pF)
 phi1 ─►│ Cs=4Cu  │◄───────│  Miller, Cc + Rz │      │     │
 phi2 ─►│ Cf=Cu   │  inp   └──────▲─────▲─────┘      │     │
        └───▲─────┘           trima│     │trimb       │     │
            │cal, zero          ┌──┴─────┴──┐        │     │
            │                   │  trimdac  │◄───────┼─────┘
            │                   └─────▲─────┘        ▼
            │                    code[5:0]      readgate (NAND2 with cal)
            │                         │              │ comp
            └── cal, zero ─────  sar (SystemVerilog) ◄┘ ──► done
                                      ▲ clk = phi1, en
```

## Results

Every figure below comes from the last sign-off run, `signoff run signoff/baytrim.toml` inside
`bash .ci/run` on a fresh clone (2026-12-22, verdict SIGNOFF OPEN: every built row met, the rows of
parts not built yet open). In that run the op-amp and the trim DAC are their extracted layouts
(capacitance only, parallel units merged and dummies dropped, `make extracted`), and the bias
block, the gain network and the read gate are schematics, as they are not drawn yet. signoff's table labels
every row "met on the schematic"; its notes name only the bias block, the network and the read gate
as simulated from their SPICE netlists, and each run's cells file holds the extracted op-amp and
DAC. Rows with samples give
the range over the fixed-seed mismatch samples (10 a corner for the trimmed offset, 3 at tt for
the stage offset).

| Row | Limit | tt | slow | fast | slow_cold | Status |
|---|---|---|---|---|---|---|
| settle_time: 0.4 V step within 0.1% (us) | at most 4 | 1.069 | 1.550 | 0.769 | 1.288 | met |
| settle_time_stretch (us) | at most 3 at tt | 1.069 | | | | met (stretch) |
| dc_gain (dB) | at least 66 | 74.1 | 69.9 | 75.9 | 75.8 | met |
| stability_amplify: phase margin (deg) | at least 60 | 81.1 | 80.9 | 81.4 | 88.7 | met |
| stability_reset: phase margin (deg) | at least 45 | 77.5 | 69.7 | 80.8 | 90.1 | met |
| noise at 100 kHz (nV/rtHz) | at most 120 at tt | 71.6 | | | | met |
| offset_trimmed (mV) | -0.8 to 0.8 | -0.158 to 0.226 | -0.209 to 0.261 | -0.137 to 0.209 | -0.208 to 0.151 | met |
| offset_trimmed_stretch (mV) | -0.3 to 0.3 at tt | -0.158 to 0.226 | | | | met (stretch) |
| trim_range_down (mV) | at least 8 | 13.51 | 17.35 | 11.24 | 11.39 | met |
| trim_range_up (mV) | at least 8 | 13.93 | 17.89 | 11.60 | 11.76 | met |
| done_time (us) | at most 800 | 585.1 | 585.1 | 585.1 | 585.1 | met |
| supply_current: largest whole-period mean from enable (uA) | at most 20 at tt | 10.60 | | | | met |
| stage_gain | 3.96 to 4.04 | 3.9956 | 3.9924 | 3.9963 | 3.9967 | met |
| stage_offset (mV) | -1.0 to 1.0 at tt | -0.127 to 0.354 | | | | met |
| startup (us) | at most 20 | 9.92 | 10.21 | 9.10 | 11.26 | met |
| held_drift: held output over the amplifying phase (mV) | at most 0.1 | 0.002 | 0.012 | 0.025 | 0.011 | met |
| saturation_margin: least vds - vdsat of the saturated devices (mV) | at least 50 | 109.2 | 93.4 | 94.3 | 95.5 | met |
| bias_copy_error: self-cascode copies' drains against the input's (mV) | at most 10 | 5.56 | 6.19 | 5.43 | 2.93 | met |
| model_agreement, logic_bench, logic_reset, flow_violations, flow_setup, flow_hold | | | | | | pending, not built yet |

held_drift, saturation_margin and bias_copy_error are the project's own rows (design rules of the
plan), not the specification's.

Reported figures with no limit, from the same run:

| Figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| settle_1pct_us, 1% settling (us) | 0.792 | 1.129 | 0.579 | 0.887 |
| settle_mono_us, monotonic tuning (Cc = 1.5 pF) (us) | 1.715 | 2.432 | 1.252 | 1.881 |
| settle_ratio, monotonic over minimum settling | 1.61 | 1.57 | 1.63 | 1.46 |
| damping of the amplifying loop, 1/(2\|H\|) at the closed loop's -90 degrees | 1.32 | 1.31 | 1.34 | 5.72 |
| static gain error, 1/(1 + A0 beta) (%) | 0.099 | 0.160 | 0.080 | 0.081 |
| offset before trim, mid code (mV) | -7.92 to 2.27 | -7.82 to 2.46 | -7.80 to 2.23 | -8.46 to 1.96 |
| injection share of the stage offset, input-referred (mV) | 0.024 to 0.090 | | | |
| supply_done_ua, mean supply current after done (uA) | 10.24 | | | |

The minimum-settling-time tuning (Cc = 1.1 pF, Rz = 25 kohm) settles 1.46 to 1.63 times faster
than the same amplifier tuned for a monotonic step (Cc = 1.5 pF), on the extracted op-amp. The
sweep behind the choice, on the schematic, is in the compensation notes (`doc/compensation.rst`).
The offset before trim spreads more than the plan's 0.9 mV (standard deviation 2.7 to 2.8 mV over
the ten samples at each corner), mostly from the 2 um2 bottoms of the self-cascode load and
the 5 um2 input pair that keeps the held output still (design notes, "Offset spread of the smaller
pair and load"). Every sample still trims to within 0.261 mV.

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

The whole of `bash .ci/run` on a fresh clone took 353 s of wall time on eight cores, of which the
models configuration's spec check took 301 s and its planted fault 18 s, and each drawn block's
configuration under 30 s.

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

The logic build and the tests of the measurement code:

    make test

`make BENCH CORNER=NAME` runs one bench (ac, noise, settle, startup, trim, stage) at one corner
(tt, slow, fast, slow_cold) on the extracted op-amp and DAC. `make layout`, `make extracted` and
`make pictures` draw, extract and picture the drawn blocks. Outside CI, `make compsweep` repeats
the compensation sweep (`doc/compensation.rst`), `make crossings` the runs at the crossings of the
ranges (`doc/crossings.rst`) and `make searchcases` the trim search's forced-offset cases
(`doc/search_cases.rst`); the last two rewrite their documents from the runs. `make flow` takes the
search logic through the stock OpenROAD flow into `build/flow`.

## Sign-off

The project needs the `signoff` command, which judges every bench against the specification's
limits at every corner, and the drawn blocks' DRC, LVS and extraction. There are three
configurations in `signoff/`: `baytrim.toml` (the whole stage, kind models, with the
specification's limits in `baytrim.limits.toml`), `opamp.toml` and `trimdac.toml` (the drawn
blocks alone, kind analog, with `opamp.limits.toml` and `trimdac.limits.toml`). `bash .ci/run`
builds everything from source, runs the tests, then `signoff run` on each configuration, and prints
`signoff/pending`, the list of what is not met or not built yet. The last line of a sign-off run is
its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list. In the run above the drawn blocks end in SIGNOFF PASS and the whole
stage in SIGNOFF OPEN, with only the rows of the model, the logic bench and the logic flow open.

Two faults are planted by patches to copies, and signoff catches both: a Miller capacitor a decade
too small in the op-amp's schematic and layout (`tests/faults/miller_cap_decade.patch`, fails the
reset loop's phase margin) and one unit of the input pair's array with its gate on the other input in
the layout script (`tests/faults/opamp_pair_input_swap.patch`, fails LVS).

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, KLayout with the kit's PCells,
the IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with its
OpenROAD and Yosys, Python 3 with numpy, and pytest, which `.ci/run` installs.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a block, the logic's ngspice side, and the top level `baytrim.spice` |
| `rtl/` | the search logic `sar.sv` and its d_cosim wrapper |
| `layout/` | one KLayout script a drawn block, and the extraction settings |
| `flow/` | the search logic's configuration, constraints and script for the stock OpenROAD flow |
| `benches/` | ngspice decks, the compensation sweep, the crossings and the search cases |
| `baytrim/` | Python: the ac, settle and trim benches, settling, loop and stage measurements, netlist reduction |
| `tests/` | pytest, own inputs in `tests/cases`, planted faults in `tests/faults` |
| `signoff/` | the sign-off configurations, the specification's limits, and the pending list |
| `doc/` | compensation, crossings, search cases, the logic's flow, design review, design notes, layout pictures |
