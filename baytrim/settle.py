"""Settling time of the amplifying phase, from the settle bench's waveform."""

import os
import sys

from baytrim.measure import END_MARGIN, WaveformError, phase_value, phases, read_waveform, settling_time, worst

STEP_MIN = 0.3

# An amplifying phase moves the output by about 4 times the input's distance
# from the reset level, and a sampling phase by less than 1.5 times. Phases
# below this ratio are skipped, which catches an inverted phi2.
GAIN_MIN = 2.0

# The held output's drift is read from this long after phi2 rises to the end of the phase,
# on the phases whose input sits at the reset level, so that the output makes no step.
DRIFT_FROM = 1.5e-6
AT_RESET_LEVEL = 0.01


def settle_figures(time, out, phi2, vin):
    """Worst 0.1% and 1% settling times in us over the amplifying phases."""
    fine, coarse = [], []
    for rise, fall in phases(time, phi2):
        fall -= END_MARGIN
        start_level = phase_value(time, out, rise)
        step = phase_value(time, out, fall) - start_level
        if abs(step) <= STEP_MIN:
            continue
        input_step = phase_value(time, vin, rise) - start_level
        if abs(step) < GAIN_MIN * abs(input_step):
            continue
        fine.append(settling_time(time, out, rise, fall, 1e-3))
        coarse.append(settling_time(time, out, rise, fall, 1e-2))
    if not fine:
        raise WaveformError(f"no amplifying phase with an output step above {STEP_MIN} V "
                            f"and about the stage's gain (is phi2 inverted?)")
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if len(argv) not in (0, 2):
        print("usage: python3 -m baytrim.settle [TUNED MONOTONIC]", file=sys.stderr)
        return 2
    paths = argv or [os.path.join(folder, "settle.txt"), os.path.join(folder, "settle_mono.txt")]
    try:
        waves = [read_waveform(path, ["v(out)", "v(phi2)", "v(vin)"]) for path in paths]
        tuned, monotonic = (settle_figures(*wave) for wave in waves)
        figures = compared(tuned, monotonic) | {"drift_mv": held_drift(*waves[0])}
    except (WaveformError, OSError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
