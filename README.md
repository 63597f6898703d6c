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

Every figure below comes from simulation of the schematic (no block is drawn yet) in the last
sign-off run, `signoff run signoff/baytrim.toml` inside `bash .ci/run` on a fresh clone
(2026-12-22, verdict SIGNOFF OPEN: every built row met, the rows of parts not built yet open).
Rows with samples give the range over the fixed-seed mismatch samples (10 a corner for the trimmed
offset, 3 at tt for the stage offset).

| Row | Limit | tt | slow | fast | slow_cold | Status |
|---|---|---|---|---|---|---|
| settle_time: 0.4 V step within 0.1% (us) | at most 4 | 1.320 | 1.935 | 0.910 | 1.396 | met |
| settle_time_stretch (us) | at most 3 at tt | 1.320 | | | | met (stretch) |
| dc_gain (dB) | at least 66 | 81.5 | 76.5 | 84.1 | 83.3 | met |
| stability_amplify: phase margin (deg) | at least 60 | 90.1 | 88.4 | 91.8 | 94.6 | met |
| stability_reset: phase margin (deg) | at least 45 | 82.9 | 76.4 | 86.1 | 94.3 | met |
| noise at 100 kHz (nV/rtHz) | at most 120 at tt | 51.6 | | | | met |
| offset_trimmed (mV) | -0.8 to 0.8 | -0.159 to 0.205 | -0.309 to 0.229 | -0.119 to 0.238 | -0.172 to 0.122 | met |
| offset_trimmed_stretch (mV) | -0.3 to 0.3 at tt | -0.159 to 0.205 | | | | met (stretch) |
| trim_range_down (mV) | at least 8 | 13.82 | 18.00 | 11.18 | 11.47 | met |
| trim_range_up (mV) | at least 8 | 14.25 | 18.55 | 11.54 | 11.83 | met |
| done_time (us) | at most 800 | 585.1 | 585.1 | 585.1 | 585.1 | met |
| supply_current (uA) | at most 20 at tt | 10.62 | | | | met |
| stage_gain | 3.96 to 4.04 | 3.9977 | 3.9963 | 3.9981 | 3.9982 | met |
| stage_offset (mV) | -1.0 to 1.0 at tt | -0.123 to 0.190 | | | | met |
| startup (us) | at most 20 | 9.37 | 9.72 | 8.70 | 10.43 | met |
| model_agreement, logic_bench, logic_reset, flow_violations, flow_setup, flow_hold | | | | | | pending, not built yet |

Reported figures with no limit, from the same run:

| Figure | tt | slow | fast | slow_cold |
|---|---|---|---|---|
| settle_1pct_us, 1% settling (us) | 0.971 | 1.368 | 0.707 | 0.974 |
| settle_mono_us, monotonic tuning (Cc = 4 pF) (us) | 4.144 | 4.592 | 3.180 | 4.079 |
| settle_ratio, monotonic over minimum settling | 3.14 | 2.37 | 3.49 | 2.92 |
| damping of the amplifying loop (capped at 3.78) | 3.78 | 2.98 | 3.78 | 3.78 |
| static gain error, 1/(1 + A0 beta) (%) | 0.046 | 0.081 | 0.035 | 0.037 |
| offset before trim, mid code (mV) | -1.63 to 1.73 | -1.75 to 1.62 | -1.51 to 1.76 | -1.81 to 1.72 |
| injection share of the stage offset, input-referred (mV) | 0.019 to 0.075 | | | |

The minimum-settling-time tuning (Cc = 1.45 pF, Rz = 20 kohm) settles 2.4 to 3.5 times faster
than the same amplifier tuned for a monotonic step, which would miss the 4 us limit at slow. The
sweep behind the choice is in `doc/compensation.rst`.

## Run time

CPU time of one run of each bench at the slow corner (noise at tt, its only corner), measured
alone with `signoff sim signoff/baytrim.toml BENCH --corner slow --samples 0` under
`/usr/bin/time`. The sign-off run makes the runs listed, eight at once on eight cores.

| Bench | CPU time at slow | Runs in a sign-off |
|---|---|---|
| ac | 12 s | 4 |
| noise | 2 s (tt) | 1 |
| settle (both tunings) | 87 s | 4 |
| startup | 5 s | 4 |
| trim | 184 s | 44 (10 samples and one nominal run at each corner) |
| stage | 174 s | 7 (one at each corner, 3 samples at tt) |

A trim run misses its planned 2 minutes by about half (pending entry `run_time_trim`). A stage run
is within its 6 minutes. The stage time was measured again after the stage bench's next-stage load
changed, and the others come from the measurement before that change. The whole of `bash .ci/run` on a fresh clone took 987 s of wall time
(16 minutes) on eight cores, of which the sign-off run took 972 s.

## Running it

The whole stage at typical, from enable through calibration and done to several amplifying
periods, with its figures printed:

    make stage

The logic build and the tests of the measurement code:

    make test

`make BENCH CORNER=NAME` runs one bench (ac, noise, settle, startup, trim, stage) at one corner
(tt, slow, fast, slow_cold). `make compsweep` repeats the compensation sweep (see
`doc/compensation.rst`).

## Sign-off

The project needs the `signoff` command, which judges every bench against the specification's
limits in `signoff/baytrim.limits.toml` at every corner. `bash .ci/run` builds everything from
source, runs the tests, then `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`, the list of what is not met or not built yet. The last line of a sign-off run is
its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list.

The tools are ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, the IHP SG13G2 PDK under
`$PDK_ROOT`, Python 3 with numpy, and pytest, which `.ci/run` installs.

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | one subcircuit a block, the logic's ngspice side, and the top level `baytrim.spice` |
| `rtl/` | the search logic `sar.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks, and the compensation sweep |
| `baytrim/` | Python: settling and stage measurements, and the trim bench |
| `tests/` | pytest, own inputs in `tests/cases`, planted faults in `tests/faults` |
| `signoff/` | the sign-off configuration, the specification's limits, and the pending list |
| `doc/` | compensation, design review and design notes |
