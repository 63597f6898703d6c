"""settle bench: the 0.4 V steps of the stage, tuned and with a monotonic Miller capacitor."""

import math
import re
import sys
from pathlib import Path

from baytrim.bench import SettingError, chop, environment, gain, report
from baytrim.measure import END_MARGIN, WaveformError, phase_value, phases, read_waveform, settling_time, worst
from baytrim.spice import ROOT, SimulationError, bench_deck, run

DECK = ROOT / "benches" / "settle.sp"
COLUMNS = ["v(out)", "v(phi2)", "v(vin)"]

# The same amplifier tuned for a monotonic step: the least Cc of the compensation sweep whose
# first peak stays under 0.02% of the step at every corner and crossing (make compsweep).
MONOTONIC_CC = 1.5e-12

# cap_cmim, per um^2
MIM_DENSITY = 1.5e-15

STEP_MIN = 0.3

# An amplifying phase moves the output by about the gain (4 or 8) times the input's
# distance from the reset level, and a sampling phase by less than 1.5 times. Phases
# below this ratio are skipped, which catches an inverted phi2.
GAIN_MIN = 2.0

# The held output's drift is read from this long after phi2 rises to the end of the phase,
# on the phases whose input sits at the reset level, so that the output makes no step.
DRIFT_FROM = 1.5e-6
AT_RESET_LEVEL = 0.01


def amplifying_steps(time, out, phi2, vin):
    """(start, end) of every amplifying phase that carries a step, the end read END_MARGIN early."""
    steps = []
    for rise, fall in phases(time, phi2):
        fall -= END_MARGIN
        start_level = phase_value(time, out, rise)
        step = phase_value(time, out, fall) - start_level
        if abs(step) <= STEP_MIN:
            continue
        input_step = phase_value(time, vin, rise) - start_level
        if abs(step) < GAIN_MIN * abs(input_step):
            continue
        steps.append((rise, fall))
    if not steps:
        raise WaveformError(f"no amplifying phase with an output step above {STEP_MIN} V "
                            f"and about the stage's gain (is phi2 inverted?)")
    return steps


def settle_figures(time, out, phi2, vin):
    """Worst 0.1% and 1% settling times in us over the amplifying phases."""
    steps = amplifying_steps(time, out, phi2, vin)
    fine = [settling_time(time, out, start, end, 1e-3) for start, end in steps]
    coarse = [settling_time(time, out, start, end, 1e-2) for start, end in steps]
    return {"settle_us": worst(fine) * 1e6, "settle_1pct_us": worst(coarse) * 1e6}


def held_drift(time, out, phi2, vin):
    """Largest change in mV of the output over the late amplifying phase with no input step.

    The first phase of the record follows the operating point, not a sampling phase,
    so it is left out.
    """
    drifts = []
    for rise, fall in phases(time, phi2)[1:]:
        start_level = phase_value(time, out, rise)
        if abs(phase_value(time, vin, rise) - start_level) > AT_RESET_LEVEL:
            continue
        end = fall - END_MARGIN
        drifts.append(abs(phase_value(time, out, end) - phase_value(time, out, rise + DRIFT_FROM)) * 1e3)
    if not drifts:
        raise WaveformError("no amplifying phase with the input at the reset level, after the first")
    return worst(drifts)


def compared(tuned, monotonic):
    """The tuned amplifier's figures, and its 0.1% settling time against the monotonic tuning's."""
    return tuned | {"settle_mono_us": monotonic["settle_us"], "settle_ratio": monotonic["settle_us"] / tuned["settle_us"]}


def miller_resized(text, capacitance):
    """The netlist with the op-amp's Miller capacitor, the cap_cmim from zc to out, drawn square for another value."""
    side = f"{math.sqrt(capacitance / MIM_DENSITY):.4g}u"
    lines, inside, found = [], False, 0
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "opamp"
        elif words and words[0].lower().startswith(".ends"):
            inside = False
        elif inside and len(words) > 3 and words[3].lower() == "cap_cmim" and {words[1].lower(), words[2].lower()} == {"zc", "out"}:
            line = " ".join(words[:4] + [word for word in words[4:] if not re.match(r"(?i)[wl]=", word)] + [f"w={side}", f"l={side}"])
            found += 1
        lines.append(line)
    if found != 1:
        raise SimulationError(f"the op-amp has {found} Miller capacitors from zc to out, not one")
    return "\n".join(lines) + "\n"


def simulate(folder, header, netlist, setting, chopper=0):
    """Runs of the tuned and the monotonic amplifier in a gain and chopper setting, each in a folder of its own.

    With chop = 1 the monotonic run is left out to save CI time, because no chopped row
    uses its figures.
    """
    folder = Path(folder)
    runs = [("tuned", Path(netlist))]
    if not chopper:
        runs.append(("monotonic", folder / "monotonic" / "cells.spice"))
    paths = []
    for name, cells in runs:
        (folder / name).mkdir(parents=True, exist_ok=True)
        if name == "monotonic":
            cells.write_text(miller_resized(Path(netlist).read_text(), MONOTONIC_CC))
        run(folder / name, "settle", bench_deck(DECK, header, cells, setting, chopper)[0])
        paths.append(folder / name / "settle.txt")
    return paths


def figures_of(tuned_path, monotonic_path=None):
    """Figures of the tuned run, compared with the monotonic run's where there is one."""
    wave = read_waveform(tuned_path, COLUMNS)
    tuned = settle_figures(*wave)
    if monotonic_path is not None:
        tuned = compared(tuned, settle_figures(*read_waveform(monotonic_path, COLUMNS)))
    return tuned | {"drift_mv": held_drift(*wave)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (0, 2):
        print("usage: python3 -m baytrim.settle [TUNED MONOTONIC]", file=sys.stderr)
        return 2
    if argv:
        return report("settle", lambda: figures_of(*argv), (WaveformError, SimulationError, OSError))
    found = environment("settle", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"], ", or give two waveforms")
    if found is None:
        return 2

    def compute():
        setting, chopper = gain(), chop()
        return {"gain_setting": setting, "chop_setting": chopper} | figures_of(*simulate(*found, setting, chopper))

    return report("settle", compute, (WaveformError, SimulationError, SettingError, OSError))

if __name__ == "__main__":
    sys.exit(main())
