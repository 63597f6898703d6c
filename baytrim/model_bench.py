"""model bench: the model's parameters from block runs at the corner, its predictions, and the transistors' settling."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from baytrim import model
from baytrim.bench import ChopError, GainError, chop, environment, gain, report
from baytrim.ac import run_deck, saturated
from baytrim.loop import BETA_FREQUENCY, crossover, read_loop_gains, value_at
from baytrim.measure import END_MARGIN, WaveformError, phase_value, phases, read_waveform
from baytrim.settle import COLUMNS as SETTLE_COLUMNS, DECK as SETTLE_DECK, settle_figures
from baytrim.spice import ROOT, SimulationError, bench_deck, kit_subcircuits, printed, run, units_of

NOISE_DECK = ROOT / "benches" / "noise.sp"
NEXT_STAGE = ROOT / "benches" / "nextstage.spice"
MISMATCH = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")

STEP = 0.4
VCM = 0.3
PERIOD = 10e-6
SAMPLES = 1000
SEED = 20261222

# The loop is fitted up to this many times its crossover, where its magnitude is still
# well above the third pole's reach.
FIT_SPAN = 5

# The op-amp's offset is read this long before phi2 rises, inside the reset phase, so that
# the reset switch's own injection counts as the network's.
RESET_READ = 0.25e-6

# the specification's bounds for the yields, and the project's target for the chopped mean
TRIMMED_BOUND_MV = 0.8
STAGE_BOUND_MV = 1.0
CHOPPED_TARGET_UV = 50

# Devices whose mismatch sets the offset, with the ac bench's op-amp instance:
# (label, subcircuit, drain, gate, source).
MATCHED = [
    ("m3", "opamp", "trima", "gl", "ma"),
    ("m3b", "opamp", "ma", "gl", "vss"),
    ("m4b", "opamp", "mb", "gl", "vss"),
    ("m6b", "opamp", "m6", "g6", "vss"),
    ("round", "trimdac", "sr", "vbpd", "vdd"),
]

# the load unit that g8 adds to each side, top on its switch and bottom
MATCHED_GAIN8 = [
    ("m3g", "opamp", "d3g", "gl", "m3g"),
    ("m3gb", "opamp", "m3g", "gl", "vss"),
    ("m4g", "opamp", "d4g", "gl", "m4g"),
    ("m4gb", "opamp", "m4g", "gl", "vss"),
]

# self-cascode stacks of the load, (bottom, top), diode side first
STACKS = {4: ([("m3b", "m3")], [("m4b", "m4")]),
          8: ([("m3b", "m3"), ("m3gb", "m3g")], [("m4b", "m4"), ("m4gb", "m4g")])}

# the network's capacitors, by the nets of their plates
CAPACITOR_NETS = {"cs": {"top", "bot"}, "cfa": {"inn", "out"}, "cfb": {"inn", "fb"}}


def probed(setting):
    """The ac deck's probed devices in a gain setting: those that must be saturated, and the matched ones."""
    matched = MATCHED + (MATCHED_GAIN8 if setting == 8 else [])
    return saturated(setting) + [(label, "xdac1" if subckt == "trimdac" else "xamp1", subckt, *nets)
                                 for label, subckt, *nets in matched]


def sum_of(values, counts, quantity, label):
    return sum(values[f"{quantity}_{label}_{index}"] for index in range(counts[label]))


def areas(netlist_text, devices):
    """Gate area in um2 of each probed device, summed over its units, and its model."""
    found = {}
    for label, _, subckt, drain, gate, source in devices:
        units = units_of(netlist_text, subckt, drain, gate, source)
        found[label] = (sum(unit.area for unit in units), units[0].model)
    return found


def capacitors_of(netlist_text, subckt="network"):
    """Names of the network's cap_cmim devices for Cs, Cfa and Cfb, found by the nets of their plates.

    The extracted network names its devices in its own way, and its dummy capacitors, with both
    plates on one net or on a supply, match no group.
    """
    lines = re.sub(r"\n\+", " ", netlist_text).splitlines()
    inside, seen, groups = False, False, {name: [] for name in CAPACITOR_NETS}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
            seen = seen or inside
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and len(words) > 3 and words[0][0] in "xX" and words[3].lower() == "cap_cmim":
            plates = {words[1].lower(), words[2].lower()}
            for name, nets in CAPACITOR_NETS.items():
                if plates == nets:
                    groups[name].append(words[0].lower())
    if not seen:
        raise SimulationError(f"the netlist has no subcircuit {subckt}")
    if missing := [name for name, names in groups.items() if not names]:
        raise SimulationError(f"the {subckt} has no cap_cmim for {', '.join(missing)} "
                              f"(plates on {', '.join('/'.join(sorted(CAPACITOR_NETS[name])) for name in missing)})")
    return groups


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


def network_instance(netlist_text):
    """The network held for its capacitors: out on nout, vdd and vss on the supplies, every other port low.

    The ports are taken by name from the netlist's own subcircuit line, in its order.
    """
    match = re.search(r"(?ims)^\.subckt\s+network\s+(.*?)$", re.sub(r"\n\+", " ", netlist_text))
    if not match:
        raise SimulationError("the netlist has no subcircuit network")
    ports = [word.lower() for word in match[1].split() if "=" not in word]
    if not {"vdd", "vss", "out"} <= set(ports):
        raise SimulationError(f"the network's ports ({' '.join(ports)}) lack vdd, vss or out")
    nets = {"vdd": "vdd", "vss": "0", "out": "nout"}
    return "xnet " + " ".join(nets.get(port, "lo") for port in ports) + " network"


def points_deck(header, netlist, vdd, miller, network, setting, chop=0):
    """Op-amp and DAC in unity gain at codes 0, 32 and 63 and at 32 with cal, the capacitors, and the read gate.

    chop = 1 holds the op-amp in chopper state B.
    """
    codes = " ".join(f"c{bit}=0" for bit in range(model.BITS))
    forced = "\n".join(f"vforce{bit} d{bit} 0 {{c{bit}*vdd}}" for bit in range(model.BITS))
    points = []
    for label, code, cal in (("low", 0, 0), ("mid", model.MID_CODE, 0), ("high", 2 ** model.BITS - 1, 0),
                             ("cal", model.MID_CODE, 1)):
        levels = "\n".join(f"alterparam c{bit}={(code >> bit) & 1}" for bit in range(model.BITS))
        points.append(f"{levels}\nalterparam cal={cal}\nreset\nop\nlet offset_{label} = 1000*(v(out) - v(inp))\n"
                      f'echo "dc_{label} = $&offset_{label}"')
        if label == "mid":
            points.append('let balance = 1000*(v(xamp.g6) - v(xamp.gl))\necho "dc_balance = $&balance"')
    capacitors = {name: " + ".join(f"@c.xnet.{device}.c1[capacitance]" for device in devices)
                  for name, devices in network.items()}
    capacitors |= {"cc": f"@c.xamp.{miller}.c1[capacitance]", "cnext": "@c.xnext.xcl.c1[capacitance]"}
    g8, g8b = ("vdd", "0") if setting == 8 else ("0", "vdd")
    cha, chb = ("0", "vdd") if chop else ("vdd", "0")
    netlist_text = Path(netlist).read_text()
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    used = sorted({name.lower() for name in re.findall(r"(?i)\b(sg13g2_\w+)\b", NEXT_STAGE.read_text())})
    kit = kit_subcircuits(used, defined)
    probes = "\n".join(f'let cap_{name} = {expression}\necho "cap_{name} = $&cap_{name}"'
                       for name, expression in capacitors.items())
    return f"""* baytrim model DC points
.include "{header}"
.include "{netlist}"
.include "{NEXT_STAGE}"
{kit}
.param {codes} cal=0

* op-amp and DAC in unity gain
vsupply vdd 0 {{vdd}}
iref vdd iref 1u
ven en 0 {{vdd}}
vvcm vcms 0 {VCM}
rvcm vcms inp 2k
xbias vdd 0 iref en vbp vbpc vbpd bias
xamp vdd 0 inp out out vbp trima trimb {g8} {g8b} {cha} {chb} opamp
xdac vdd 0 vbpd vbpc d0 d1 d2 d3 d4 d5 dcal trima trimb trimdac
{forced}
vcal dcal 0 {{cal*vdd}}

* network and next stage, for their capacitors
vlo lo 0 0
{network_instance(netlist_text)}
rnout nout 0 1meg
xnext nout lo lo lo vdd 0 nextstage

* read gate with cal high
vread rin 0 0
xread vdd 0 rin vdd comp readgate

.control
save v(out) v(inp) v(comp) v(xamp.g6) v(xamp.gl)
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


def injection(time, out, phi2, vin, setting, noise_gain):
    """Input-referred share of the stage offset that the network adds, in mV, from the phases with no step.

    The reset leaves the output at vcm plus the op-amp offset, and the amplifying phase at vcm plus
    the noise gain times the offset plus the setting's gain times the injection.
    """
    found = []
    for rise, fall in phases(time, phi2)[1:]:
        level = phase_value(time, vin, rise)
        reset = phase_value(time, out, rise - RESET_READ) - level
        if abs(reset) > 0.01 or abs(phase_value(time, out, rise) - level) > 0.01:
            continue
        held = phase_value(time, out, fall - END_MARGIN) - level
        found.append((held - noise_gain * reset) / setting * 1e3)
    if not found:
        raise WaveformError("no amplifying phase with the input at the reset level, after the first")
    return float(np.mean(found))


def samples_of(values, counts, area, points, pelgrom, setting):
    """The thousand mismatch samples of op-amp and DAC around the nominal DC points."""
    random = np.random.default_rng(SEED)

    def quantity(name, label):
        return sum_of(values, counts, name, label)

    def stack_shares(bottom, top):
        gms_top = quantity("gm", top) + quantity("gmb", top)
        return model.stack_weights(quantity("gm", bottom), quantity("gds", bottom), gms_top)

    def device(label):
        device_area, kind = area[label]
        return model.current_error(random, quantity("gm", label), abs(quantity("ids", label)), device_area,
                                   pelgrom[kind], SAMPLES)

    gm1 = quantity("gm", "m2")
    pair = (device("m2") - device("m1")) / gm1

    # self-cascode load: bottom in triode, top saturated
    loads, conductances = [], []
    for side in STACKS[setting]:
        error, conductance = 0.0, 0.0
        for bottom, top in side:
            share_bottom, share_top = stack_shares(bottom, top)
            error = error + share_bottom * device(bottom) + share_top * device(top)
            conductance += share_bottom * quantity("gm", bottom) + share_top * quantity("gm", top)
        loads.append(error)
        conductances.append(conductance)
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

    # Second stage: the gate voltage that M6's stack needs to sink M7's current, against the load
    # diode's gate voltage, over the first stage's gain. The diode is the load's a side in state A
    # and its b side in state B, so the two-state mean holds the mean of both.
    share_bottom, share_top = stack_shares("m6b", "m6")
    second = share_bottom * quantity("gm", "m6b") + share_top * quantity("gm", "m6")
    needed = (device("m7") - (share_bottom * device("m6b") + share_top * device("m6"))) / second
    diodes = 0.5 * (loads[0] / conductances[0] + loads[1] / conductances[1])
    gain1 = first_stage_gain(values, counts, setting)
    chopped = (points["dc_balance"] * 1e-3 + needed + diodes) / gain1
    return trim, rounding, {"pair": pair, "load": load, "dac": dac, "chopped": chopped, "first_gain": gain1,
                            "chopped_second": needed / gain1, "chopped_diodes": diodes / gain1}


def first_stage_gain(values, counts, setting):
    """gm1 over the conductance of node b: M2's and the output self-cascodes' of the load.

    A self-cascode with its bottom in triode has the output conductance gds_top gds_bottom /
    (gms_top + gds_bottom + gds_top).
    """
    def quantity(name, label):
        return sum_of(values, counts, name, label)

    conductance = quantity("gds", "m2")
    for bottom, top in STACKS[setting][1]:
        gds_bottom, gds_top = quantity("gds", bottom), quantity("gds", top)
        gms_top = quantity("gm", top) + quantity("gmb", top)
        conductance += gds_top * gds_bottom / (gms_top + gds_bottom + gds_top)
    return model.positive("first-stage gain", quantity("gm", "m2") / conductance)


def noise_deck(header, netlist, setting, chop=0):
    """benches/noise.sp on the sign-off's netlist, its op-amp's g8, g8b, cha and chb pins tied for the setting and state."""
    text = bench_deck(NOISE_DECK, header, netlist)[0]
    pins = ("hi lo" if setting == 8 else "lo hi") + (" lo hi" if chop else " hi lo")
    text, found = re.subn(r"(?m)^(xamp\s.*\strima trimb) lo hi hi lo (opamp)$", rf"\1 {pins} \2", text)
    if found != 1:
        raise SimulationError(f"{NOISE_DECK} has {found} op-amps with g8 and g8b on lo and hi, not one")
    return text


def predict(folder, header, netlist, vdd, temperature, setting, chopper=0):
    folder = Path(folder)
    netlist_text = Path(netlist).read_text()
    devices = probed(setting)

    # ac run in the setting: loop gain, open-loop gain and operating point
    deck_figures, values, counts = run_deck(folder / "ac", header, netlist, devices, setting, chopper)
    frequency, loop_gain, _, gain = read_loop_gains(folder / "ac" / "loops.txt")
    loop, fit_error = model.fit_loop(frequency, loop_gain, FIT_SPAN * crossover(frequency, loop_gain))
    open_loop = model.positive("open-loop gain", 10 ** (deck_figures["dc_gain_db"] / 20))
    beta = abs(value_at(frequency, loop_gain, BETA_FREQUENCY)) / abs(value_at(frequency, gain, BETA_FREQUENCY))

    # DC points of op-amp and DAC, capacitors and the read gate's threshold
    (folder / "points").mkdir(parents=True, exist_ok=True)
    text = points_deck(header, netlist, vdd, miller_name(netlist_text), capacitors_of(netlist_text), setting, chopper)
    log = run(folder / "points", "points", text)
    wanted = [f"dc_{name}" for name in ("low", "mid", "high", "cal", "threshold", "balance")] + \
             [f"cap_{name}" for name in ("cs", "cfa", "cfb", "cc", "cnext")]
    points = printed(log, r"dc_\w+|cap_\w+", wanted)
    network = model.Network(*(model.positive(name, points[name]) for name in ("cap_cs", "cap_cfa", "cap_cfb")))
    miller, next_stage = (model.positive(name, points[name]) for name in ("cap_cc", "cap_cnext"))
    feedback, _ = network.feedback(setting)

    # input-referred noise density of the op-amp
    (folder / "noise").mkdir(parents=True, exist_ok=True)
    run(folder / "noise", "noise", noise_deck(header, netlist, setting, chopper))
    noise_frequency, density = read_waveform(folder / "noise" / "noise.txt", ["inoise_spectrum"], first="frequency")

    # settling
    load = next_stage + feedback * (1 - beta)
    tail = abs(sum_of(values, counts, "ids", "m5")) + (abs(sum_of(values, counts, "ids", "m5g8")) if setting == 8 else 0)
    slew = model.slew_rate(tail, abs(sum_of(values, counts, "ids", "m7")), miller, load)
    settle_fine = model.settling_time(loop, STEP, slew, 1e-3)
    settle_coarse = model.settling_time(loop, STEP, slew, 1e-2)

    # residual offset after the search, over the thousand samples
    wait = wait_periods() * PERIOD
    level = model.decision_level(open_loop, loop.p1, wait, points["dc_threshold"] - VCM)
    trim, rounding, shares = samples_of(values, counts, areas(netlist_text, devices), points,
                                        model.kit_pelgrom(MISMATCH), setting)
    code = model.search(trim.offset, rounding, level, SAMPLES)
    residual = trim.offset(code) * 1e3
    untrimmed = trim.untrimmed * 1e3

    # transistors: the settle deck in the same setting on the same blocks
    (folder / "settle").mkdir(parents=True, exist_ok=True)
    run(folder / "settle", "settle", bench_deck(SETTLE_DECK, header, netlist, setting, chopper)[0])
    wave = read_waveform(folder / "settle" / "settle.txt", SETTLE_COLUMNS)
    transistors_figures = settle_figures(*wave)
    share = injection(*wave, setting, network.noise_gain(setting))
    stage = network.offset_factor(setting) * residual + share

    noise = model.sampled_noise(temperature, network.sampling, network.feedback_a + network.feedback_b, next_stage,
                                setting, beta, noise_frequency, density, loop)

    np.savetxt(folder / "statistics.txt", np.column_stack([untrimmed, residual, stage, shares["chopped"] * 1e3]),
               fmt="%.6f", header="offset_untrimmed_mv residual_mv stage_offset_mv chopped_mean_mv", comments="")

    before = model.figures_of_spread(untrimmed, TRIMMED_BOUND_MV)
    after = model.figures_of_spread(residual, TRIMMED_BOUND_MV)
    whole = model.figures_of_spread(stage, STAGE_BOUND_MV)
    return {
        "gain_setting": setting,
        "chop_setting": chopper,
        "model_settle_1pct_us": settle_coarse * 1e6,
        "settle_1pct_us": transistors_figures["settle_1pct_us"],
        "settle_error_pct": 100 * abs(settle_coarse * 1e6 / transistors_figures["settle_1pct_us"] - 1),
        "model_settle_us": settle_fine * 1e6,
        "settle_us": transistors_figures["settle_us"],
        "settle_fine_error_pct": 100 * abs(settle_fine * 1e6 / transistors_figures["settle_us"] - 1),
        "loop_t0": loop.t0,
        "pole1_hz": loop.p1 / (2 * math.pi),
        "loop_poles": 2 if math.isfinite(loop.p2) else 1,
        **({"pole2_mhz": loop.p2 / (2e6 * math.pi)} if math.isfinite(loop.p2) else {}),
        **({"zero_mhz": loop.zero / (2e6 * math.pi)} if math.isfinite(loop.zero) else {}),
        "loop_doublet": int(math.isfinite(loop.doublet_pole)),
        **({"doublet_pole_mhz": loop.doublet_pole / (2e6 * math.pi), "doublet_zero_mhz": loop.doublet_zero / (2e6 * math.pi)}
           if math.isfinite(loop.doublet_pole) else {}),
        "fit_error": fit_error,
        "slew_v_per_us": slew * 1e-6,
        "beta": beta,
        "feedback_pf": feedback * 1e12,
        "offset_factor": network.offset_factor(setting),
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
        "first_gain_db": 20 * math.log10(shares["first_gain"]),
        "balance_uv": points["dc_balance"] * 1e3 / shares["first_gain"],
        "chopped_mean_uv": float(np.mean(shares["chopped"])) * 1e6,
        "chopped_sd_uv": float(np.std(shares["chopped"])) * 1e6,
        "chopped_worst_uv": float(np.max(np.abs(shares["chopped"]))) * 1e6,
        "chopped_second_sd_uv": float(np.std(shares["chopped_second"])) * 1e6,
        "chopped_diodes_sd_uv": float(np.std(shares["chopped_diodes"])) * 1e6,
        "chopped_yield_pct": float(100 * np.mean(np.abs(shares["chopped"]) <= CHOPPED_TARGET_UV * 1e-6)),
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
    return report("model", lambda: predict(folder, header, netlist, float(vdd), float(temperature), gain(), chop()),
                  (SimulationError, WaveformError, model.ModelError, GainError, ChopError, OSError, ValueError))


if __name__ == "__main__":
    sys.exit(main())
