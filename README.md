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

RESULTS_TABLE

## Running it

The whole stage at typical, from enable through calibration and done to several amplifying
periods, with its figures printed:

    make stage

The tests of the logic build and of the measurement code:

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
