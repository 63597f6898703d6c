"""Settling time of the amplifying phase, from the settle bench's waveform."""

import os
import sys

from baytrim.measure import WaveformError, phase_value, phases, read_waveform, settling_time, worst

STEP_MIN = 0.3

# An amplifying phase moves the output by about 4 times the input's distance
# from the reset level, and a sampling phase by less than 1.5 times. Phases
# below this ratio are skipped, which catches an inverted phi2.
GAIN_MIN = 2.0


def settle_figures(time, out, phi2, vin):
    """Worst 0.1% and 1% settling times in us over the amplifying phases."""
    fine, coarse = [], []
    for rise, fall in phases(time, phi2):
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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "settle.txt")
    try:
        time, out, phi2, vin = read_waveform(path, ["v(out)", "v(phi2)", "v(vin)"])
        figures = settle_figures(time, out, phi2, vin)
    except (WaveformError, OSError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
