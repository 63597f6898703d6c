"""ac bench: the open-loop gain, both loops by double injection, and the saturation margins."""

import math
import re
import sys
from pathlib import Path

from baytrim.bench import SettingError, chop, environment, gain, report
from baytrim.loop import read_loops
from baytrim.measure import WaveformError
from baytrim.spice import ROOT, SimulationError, bench_deck, printed, run, units_of

DECK = ROOT / "benches" / "ac.sp"

# Devices that must be saturated, as (label, instance in the deck, subcircuit, drain, gate, source).
# Both load halves are probed: the chopper makes M3 the diode in state A and M4 in state B,
# and the other half is the mirror's output device on the second stage's gate.
# They are found by their nets, so that every unit of an extracted device is probed too.
SATURATED = [
    ("m1", "xamp1", "opamp", "trima", "ga", "tail"),
    ("m2", "xamp1", "opamp", "trimb", "gb", "tail"),
    ("m3", "xamp1", "opamp", "trima", "gl", "ma"),
    ("m4", "xamp1", "opamp", "trimb", "gl", "mb"),
    ("m5", "xamp1", "opamp", "tail", "vbp", "vdd"),
    ("m6", "xamp1", "opamp", "out", "g6", "m6"),
    ("m7", "xamp1", "opamp", "out", "vbp", "vdd"),
    ("nopc", "xbias1", "bias", "vbp", "vbn", "nbp"),
    ("nocc", "xbias1", "bias", "vbpc", "vbn", "nbc"),
    ("nodc", "xbias1", "bias", "vbpd", "vbn", "nbd"),
    *[(f"unit{bit}", "xdac1", "trimdac", f"s{bit}", "vbpd", "vdd") for bit in range(6)],
    *[(f"cascode{bit}", "xdac1", "trimdac", f"d{bit}", "vbpc", f"s{bit}") for bit in range(6)],
]

# switched in by gain 8 only; in gain 4 they carry no current
SATURATED_GAIN8 = [
    ("m5g8", "xamp1", "opamp", "tail8", "vbp", "vdd"),
    ("m3g8", "xamp1", "opamp", "d3g", "gl", "m3g"),
    ("m4g8", "xamp1", "opamp", "d4g", "gl", "m4g"),
]


# the copy held at 0.3 V out, where the second stage's top device has the least drain voltage
LOW = "_0v3"
LOW_COPY = {"xamp1": "xamp5", "xbias1": "xbias5", "xdac1": "xdac5"}


def saturated(setting):
    """The devices that must be saturated in a gain setting, at 0.7 V out and again at 0.3 V out."""
    devices = SATURATED + (SATURATED_GAIN8 if setting == 8 else [])
    return devices + [(label + LOW, LOW_COPY[instance], *nets) for label, instance, *nets in devices]

# quantities of the open-loop op-amp, summed over the units of a device
SUMS = [("gm1_us", "m2", "gm", 1e6), ("opamp_ua", "m5", "ids", 1e6), ("opamp_ua", "m7", "ids", 1e6)]

QUANTITIES = ("vsat", "gm", "ids", "gds", "gmb")


def probes(netlist_text, devices=SATURATED):
    """ngspice lines that print the quantities of every probed device, and the labels' devices."""
    units = {}
    for label, instance, subckt, drain, gate, source in devices:
        units[label] = [(f"{instance}.{device.name}", device.model)
                        for device in units_of(netlist_text, subckt, drain, gate, source)]

    lines = []
    for label, devices in units.items():
        for index, (path, model) in enumerate(devices):
            for quantity in QUANTITIES:
                name = f"{quantity}_{label}_{index}"
                lines.append(f"let {name} = @n.{path}.n{model}[{quantity}]")
                lines.append(f'echo "{name} = $&{name}"')
    return "\n".join(lines), {label: len(devices) for label, devices in units.items()}


def deck(header, netlist, devices=SATURATED, setting=4, chopper=0):
    """benches/ac.sp on the sign-off's netlist in a gain and chopper setting, with the device probes after its operating point."""
    text, blocks = bench_deck(DECK, header, netlist, setting, chopper)
    lines, counts = probes(blocks, devices)
    text, found = re.subn(r"(?m)^op$", f"op\n{lines}", text, count=1)
    if found != 1:
        raise SimulationError(f"{DECK} has no op line in its control section")
    return text, counts


def margins(values, counts):
    """Least saturation margin in mV of each label, and of all of them at 0.7 V out and at 0.3 V out."""
    wanted = [f"vsat_{label}_{index}" for label, count in counts.items() for index in range(count)]
    if broken := [name for name in wanted if not math.isfinite(values[name])]:
        raise SimulationError(f"{', '.join(broken)} is no finite number")
    figures = {f"margin_{label}_mv": 1e3 * min(values[f"vsat_{label}_{index}"] for index in range(count))
               for label, count in counts.items()}
    high = [figures[f"margin_{label}_mv"] for label in counts if not label.endswith(LOW)]
    low = [figures[f"margin_{label}_mv"] for label in counts if label.endswith(LOW)]
    figures["margin_min_mv"] = min(high)
    if low:
        figures["margin_0v3_min_mv"] = min(low)
    return figures


def sums(values, counts):
    figures = {}
    gain8 = [("opamp_ua", "m5g8", "ids", 1e6)] if "m5g8" in counts else []
    for name, label, quantity, scale in SUMS + gain8:
        total = sum(abs(values[f"{quantity}_{label}_{index}"]) for index in range(counts[label]))
        figures[name] = figures.get(name, 0.0) + scale * total
    return figures


DECK_FIGURES = ("dc_gain_db", "dc_gain_0v3_db", "dc_gain_0v5_db", "dc_gain_0v7_db", "copy_error_mv",
                "out_dc_v", "out_dc_0v5_v", "out_dc_0v3_v")


def deck_figures_of(log):
    """The ac deck's own printed figures, each a finite number."""
    figures = {}
    for name, value in re.findall(r"(?m)^(dc_gain_\w*db|copy_\w+|out_dc_\w*v)\s*=\s*(\S*)\s*$", log):
        try:
            figures[name] = float(value)
        except ValueError:
            raise SimulationError(f"ngspice printed {name} = {value!r}, which is no number") from None
        if not math.isfinite(figures[name]):
            raise SimulationError(f"ngspice printed {name} = {value}, which is no finite number")
    for name in DECK_FIGURES:
        if name not in figures:
            raise SimulationError(f"ngspice printed no {name}")
    return figures


def run_deck(folder, header, netlist, devices=SATURATED, setting=4, chopper=0):
    """The ac deck's own figures, every probed quantity by name, and the unit count of each label."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, counts = deck(header, netlist, devices, setting, chopper)
    log = run(folder, "ac", text)
    wanted = [f"{quantity}_{label}_{index}" for label, count in counts.items()
              for index in range(count) for quantity in QUANTITIES]
    values = printed(log, rf"(?:{'|'.join(QUANTITIES)})_\w+", wanted)
    return deck_figures_of(log), values, counts


def simulate(folder, header, netlist, setting, chopper=0):
    deck_figures, values, counts = run_deck(folder, header, netlist, saturated(setting), setting, chopper)

    # the gain error takes the least open-loop gain over the output range as A0
    open_loop = 10 ** (deck_figures["dc_gain_db"] / 20)
    return ({"gain_setting": setting, "chop_setting": chopper} | deck_figures | margins(values, counts)
            | sums(values, counts) | read_loops(Path(folder) / "loops.txt", open_loop))


def main(argv=None):
    found = environment("ac", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
    if found is None:
        return 2
    return report("ac", lambda: simulate(*found, gain(), chop()), (SimulationError, WaveformError, SettingError, OSError))


if __name__ == "__main__":
    sys.exit(main())
