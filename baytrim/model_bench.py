"""model bench: the model's parameters from block runs at the corner, its predictions, and the transistors' settling."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from baytrim import model
from baytrim.bench import environment, report
from baytrim.ac import SATURATED, run_deck
from baytrim.loop import BETA_FREQUENCY, crossover, read_loop_gains, value_at
from baytrim.measure import END_MARGIN, WaveformError, phase_value, phases, read_waveform
from baytrim.settle import COLUMNS as SETTLE_COLUMNS, DECK as SETTLE_DECK, settle_figures
from baytrim.spice import ROOT, SimulationError, bench_deck, printed, run, units_of

NOISE_DECK = ROOT / "benches" / "noise.sp"
NEXT_STAGE = ROOT / "benches" / "nextstage.spice"
MISMATCH = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")

STEP = 0.4
VCM = 0.3
PERIOD = 10e-6
STAGE_GAIN = 4
SAMPLES = 1000
SEED = 20261222

# The loop is fitted up to this many times its crossover, where its magnitude is still
# well above the third pole's reach.
FIT_SPAN = 5

# The op-amp's offset is read this long before phi2 rises, inside the reset phase, so that
# the reset switch's own injection counts as the network's.
RESET_READ = 0.25e-6

# the specification's bounds for the yields
TRIMMED_BOUND_MV = 0.8
STAGE_BOUND_MV = 1.0

# Devices whose mismatch sets the offset, with the ac bench's op-amp instance:
# (label, subcircuit, drain, gate, source).
MATCHED = [
    ("m3", "opamp", "trima", "trima", "ma"),
    ("m3b", "opamp", "ma", "trima", "vss"),
    ("m4b", "opamp", "mb", "trima", "vss"),
    ("round", "trimdac", "sr", "vbpd", "vdd"),
]
PROBED = SATURATED + [(label, "xdac1" if subckt == "trimdac" else "xamp1", subckt, *nets)
                      for label, subckt, *nets in MATCHED]


def sum_of(values, counts, quantity, label):
    return sum(values[f"{quantity}_{label}_{index}"] for index in range(counts[label]))


def areas(netlist_text):
    """Gate area in um2 of each matched device, summed over its units, and its model."""
    found = {}
    for label, _, subckt, drain, gate, source in PROBED:
        units = units_of(netlist_text, subckt, drain, gate, source)
        found[label] = (sum(unit.area for unit in units), units[0].model)
    return found


def miller_name(netlist_text):
    """The op-amp's one cap_cmim on out, the Miller capacitor."""
    lines = re.sub(r"\n\+", " ", netlist_text).splitlines()
    inside, names = False, []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "opamp"
        elif inside and len(words) > 3 and words[3].lower() == "cap_cmim" and "out" in (words[1].lower(), words[2].lower()):
            names.append(words[0].lower())
    if len(names) != 1:
        raise SimulationError(f"the op-amp has {len(names)} cap_cmim on out, not one")
    return names[0]


def points_deck(header, netlist, vdd, miller):
    """Op-amp and DAC in unity gain at codes 0, 32 and 63 and at 32 with cal, the capacitors, and the read gate."""
    codes = " ".join(f"c{bit}=0" for bit in range(model.BITS))
    forced = "\n".join(f"vforce{bit} d{bit} 0 {{c{bit}*vdd}}" for bit in range(model.BITS))
    points = []
    for label, code, cal in (("low", 0, 0), ("mid", model.MID_CODE, 0), ("high", 2 ** model.BITS - 1, 0),
                             ("cal", model.MID_CODE, 1)):
        levels = "\n".join(f"alterparam c{bit}={(code >> bit) & 1}" for bit in range(model.BITS))
        points.append(f"{levels}\nalterparam cal={cal}\nreset\nop\nlet offset_{label} = 1000*(v(out) - v(inp))\n"
                      f'echo "dc_{label} = $&offset_{label}"')
    capacitors = {"cs": " + ".join(f"@c.xnet.xcs{k}.c1[capacitance]" for k in range(1, 5)),
                  "cf": "@c.xnet.xcf.c1[capacitance]", "cc": f"@c.xamp.{miller}.c1[capacitance]",
                  "cnext": "@c.xnext.xcl.c1[capacitance]"}
    probes = "\n".join(f'let cap_{name} = {expression}\necho "cap_{name} = $&cap_{name}"'
                       for name, expression in capacitors.items())
    return f"""* baytrim model DC points
.include "{header}"
.include "{netlist}"
.include "{NEXT_STAGE}"
.param {codes} cal=0

* op-amp and DAC in unity gain
vsupply vdd 0 {{vdd}}
iref vdd iref 1u
ven en 0 {{vdd}}
vvcm vcms 0 {VCM}
rvcm vcms inp 2k
xbias vdd 0 iref en vbp vbpc vbpd bias
xamp vdd 0 inp out out vbp trima trimb opamp
xdac vdd 0 vbpd vbpc d0 d1 d2 d3 d4 d5 dcal trima trimb trimdac
{forced}
vcal dcal 0 {{cal*vdd}}

* network and next stage, for their capacitors
vlo lo 0 0
xnet vdd 0 lo lo lo lo lo lo lo lo nout network
rnout nout 0 1meg
xnext nout lo lo lo vdd 0 nextstage

* read gate with cal high
vread rin 0 0
xread vdd 0 rin vdd comp readgate

.control
save v(out) v(inp) v(comp)
{chr(10).join(points)}
{probes}
dc vread 0 {vdd:.4g} 1m
meas dc read_threshold when v(comp)={vdd / 2:.4g} fall=1
echo "dc_threshold = $&read_threshold"
.endc
.end
"""


def wait_periods():
    """K, the open-loop periods of each trial, from the logic's d_cosim wrapper."""
    match = re.search(r"\.K\((\d+)\)", (ROOT / "rtl" / "sar_cosim.sv").read_text())
    if not match:
        raise SimulationError("rtl/sar_cosim.sv sets no K")
    return int(match[1])


def injection(time, out, phi2, vin):
    """Input-referred share of the stage offset that the network adds, in mV, from the phases with no step.

    The reset leaves the output at vcm plus the op-amp offset, and the amplifying phase at vcm plus
    5 times the offset plus 4 times the injection.
    """
    found = []
    for rise, fall in phases(time, phi2)[1:]:
        level = phase_value(time, vin, rise)
        reset = phase_value(time, out, rise - RESET_READ) - level
        if abs(reset) > 0.01 or abs(phase_value(time, out, rise) - level) > 0.01:
            continue
        held = phase_value(time, out, fall - END_MARGIN) - level
        found.append((held - (STAGE_GAIN + 1) * reset) / STAGE_GAIN * 1e3)
    if not found:
        raise WaveformError("no amplifying phase with the input at the reset level, after the first")
    return float(np.mean(found))


def samples_of(values, counts, area, points, pelgrom):
    """The thousand mismatch samples of op-amp and DAC around the nominal DC points."""
    random = np.random.default_rng(SEED)

    def quantity(name, label):
        return sum_of(values, counts, name, label)

    def device(label):
        device_area, kind = area[label]
        return model.current_error(random, quantity("gm", label), abs(quantity("ids", label)), device_area,
                                   pelgrom[kind], SAMPLES)

    gm1 = quantity("gm", "m2")
    pair = (device("m2") - device("m1")) / gm1

    # self-cascode load: bottom in triode, top saturated
    loads = []
    for bottom, top in (("m3b", "m3"), ("m4b", "m4")):
        gms_top = quantity("gm", top) + quantity("gmb", top)
        share_bottom, share_top = model.stack_weights(quantity("gm", bottom), quantity("gds", bottom), gms_top)
        loads.append(share_bottom * device(bottom) + share_top * device(top))
    load = (loads[1] - loads[0]) / gm1

    # DAC groups: relative current error of each, from its units' area
    unit_area, unit_kind = area["unit0"]
    threshold, factor = pelgrom[unit_kind].sigmas(unit_area)
    ratio = quantity("gm", "unit0") / abs(quantity("ids", "unit0"))
    unit_sigma = math.hypot(ratio * threshold, factor)
    relative = random.normal(0, 1, (SAMPLES, model.BITS)) * unit_sigma / np.sqrt(2.0 ** np.arange(model.BITS))

    # group k moves the offset by 2^k LSB; below mid code the MSB, above it the rest
    lsb_low = (points["dc_low"] - points["dc_mid"]) / 32 * 1e-3
    lsb_high = (points["dc_mid"] - points["dc_high"]) / 31 * 1e-3
    lsb = np.array([lsb_high] * (model.BITS - 1) + [lsb_low])
    weight = 2.0 ** np.arange(model.BITS) * lsb
    sides = 1 - 2 * model.bits_of(model.MID_CODE)
    dac = np.sum(sides * weight / 2 * relative, axis=1)

    round_area, round_kind = area["round"]
    threshold, factor = pelgrom[round_kind].sigmas(round_area)
    ratio = quantity("gm", "round") / abs(quantity("ids", "round"))
    rounding = (points["dc_cal"] - points["dc_mid"]) * 1e-3 * (1 + random.normal(0, math.hypot(ratio * threshold, factor), SAMPLES))

    untrimmed = points["dc_mid"] * 1e-3 + pair + load + dac
    trim = model.TrimSamples(untrimmed, -weight * (1 + relative))
    return trim, rounding, {"pair": pair, "load": load, "dac": dac}


def predict(folder, header, netlist, vdd, temperature):
    folder = Path(folder)
    netlist_text = Path(netlist).read_text()

    # ac run: loop gain, open-loop gain and operating point
    deck_figures, values, counts = run_deck(folder / "ac", header, netlist, PROBED)
    frequency, loop_gain, _, gain = read_loop_gains(folder / "ac" / "loops.txt")
    loop, fit_error = model.fit_loop(frequency, loop_gain, FIT_SPAN * crossover(frequency, loop_gain))
    open_loop = model.positive("open-loop gain", 10 ** (deck_figures["dc_gain_db"] / 20))
    beta = abs(value_at(frequency, loop_gain, BETA_FREQUENCY)) / abs(value_at(frequency, gain, BETA_FREQUENCY))

    # DC points of op-amp and DAC, capacitors and the read gate's threshold
    (folder / "points").mkdir(parents=True, exist_ok=True)
    log = run(folder / "points", "points", points_deck(header, netlist, vdd, miller_name(netlist_text)))
    wanted = [f"dc_{name}" for name in ("low", "mid", "high", "cal", "threshold")] + \
             [f"cap_{name}" for name in ("cs", "cf", "cc", "cnext")]
    points = printed(log, r"dc_\w+|cap_\w+", wanted)
    sampling, feedback, miller, next_stage = (model.positive(name, points[name]) for name in ("cap_cs", "cap_cf", "cap_cc", "cap_cnext"))

    # input-referred noise density of the op-amp
    (folder / "noise").mkdir(parents=True, exist_ok=True)
    run(folder / "noise", "noise", bench_deck(NOISE_DECK, header, netlist)[0])
    noise_frequency, density = read_waveform(folder / "noise" / "noise.txt", ["inoise_spectrum"], first="frequency")

    # settling
    load = next_stage + feedback * (1 - beta)
    slew = model.slew_rate(abs(sum_of(values, counts, "ids", "m5")), abs(sum_of(values, counts, "ids", "m7")), miller, load)
    settle_fine = model.settling_time(loop, STEP, slew, 1e-3)
    settle_coarse = model.settling_time(loop, STEP, slew, 1e-2)

    # residual offset after the search, over the thousand samples
    wait = wait_periods() * PERIOD
    level = model.decision_level(open_loop, loop.p1, wait, points["dc_threshold"] - VCM)
    trim, rounding, shares = samples_of(values, counts, areas(netlist_text), points, model.kit_pelgrom(MISMATCH))
    code = model.search(trim.offset, rounding, level, SAMPLES)
    residual = trim.offset(code) * 1e3
    untrimmed = trim.untrimmed * 1e3

    # transistors: the settle deck on the same blocks
    (folder / "settle").mkdir(parents=True, exist_ok=True)
    run(folder / "settle", "settle", bench_deck(SETTLE_DECK, header, netlist)[0])
    wave = read_waveform(folder / "settle" / "settle.txt", SETTLE_COLUMNS)
    transistors_figures = settle_figures(*wave)
    share = injection(*wave)
    stage = (STAGE_GAIN + 1) / STAGE_GAIN * residual + share

    noise = model.sampled_noise(temperature, sampling, feedback, next_stage, STAGE_GAIN, beta,
                                noise_frequency, density, loop)

    np.savetxt(folder / "statistics.txt", np.column_stack([untrimmed, residual, stage]), fmt="%.6f",
               header="offset_untrimmed_mv residual_mv stage_offset_mv", comments="")

    before = model.figures_of_spread(untrimmed, TRIMMED_BOUND_MV)
    after = model.figures_of_spread(residual, TRIMMED_BOUND_MV)
    whole = model.figures_of_spread(stage, STAGE_BOUND_MV)
    return {
        "model_settle_1pct_us": settle_coarse * 1e6,
        "settle_1pct_us": transistors_figures["settle_1pct_us"],
        "settle_error_pct": 100 * abs(settle_coarse * 1e6 / transistors_figures["settle_1pct_us"] - 1),
        "model_settle_us": settle_fine * 1e6,
        "settle_us": transistors_figures["settle_us"],
        "loop_t0": loop.t0,
        "pole1_hz": loop.p1 / (2 * math.pi),
        "pole2_mhz": loop.p2 / (2e6 * math.pi),
        "zero_mhz": loop.zero / (2e6 * math.pi),
        "fit_error": fit_error,
        "slew_v_per_us": slew * 1e-6,
        "beta": beta,
        "gain_error_pct": 100 * model.gain_error(open_loop, beta),
        "lsb_mv": (points["dc_low"] - points["dc_high"]) / (2 ** model.BITS - 1),
        "rounding_mv": points["dc_cal"] - points["dc_mid"],
        "read_threshold_v": points["dc_threshold"],
        "decision_mv": level * 1e3,
        "offset_sd_mv": before["sd"],
        "offset_pair_sd_mv": float(np.std(shares["pair"])) * 1e3,
        "offset_load_sd_mv": float(np.std(shares["load"])) * 1e3,
        "offset_dac_sd_mv": float(np.std(shares["dac"])) * 1e3,
        "residual_mean_mv": after["mean"],
        "residual_sd_mv": after["sd"],
        "residual_worst_mv": after["worst"],
        "trim_yield_pct": after["yield_pct"],
        "injection_mv": share,
        "stage_offset_sd_mv": whole["sd"],
        "stage_offset_worst_mv": whole["worst"],
        "stage_yield_pct": whole["yield_pct"],
        "noise_uv": math.sqrt(sum(noise.values())) * 1e6,
        **{f"noise_{name}_uv": math.sqrt(value) * 1e6 for name, value in noise.items()},
    }


def main(argv=None):
    found = environment("model", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"])
    if found is None:
        return 2
    folder, header, netlist, vdd, temperature = found
    return report("model", lambda: predict(folder, header, netlist, float(vdd), float(temperature)),
                  (SimulationError, WaveformError, model.ModelError, OSError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
