"""Loop gain of both phases from the ac bench's double injection: crossover, phase margin, damping."""

import math
import os
import sys

import numpy as np

from baytrim.bench import report
from baytrim.measure import WaveformError, read_waveform

COLUMNS = [f"{part}({name})" for name in ("tv_amplify", "ti_amplify", "tv_reset", "ti_reset", "gain")
           for part in ("real", "imag")]

# beta is read where the capacitors alone set it, A0 at the lowest frequency
BETA_FREQUENCY = 1e3

# largest phase of a negative-feedback loop gain at the lowest frequency, in degrees
LOW_PHASE_MAX = 120


def middlebrook(tv, ti):
    """Loop gain from the voltage and current injection ratios at one break."""
    return (tv * ti - 1) / (tv + ti + 2)


def crossover(frequency, loop):
    """First frequency where |loop| falls through 1, interpolated in log-log."""
    magnitude = np.log(np.abs(loop))
    found = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if found.size == 0:
        raise WaveformError("the loop gain never falls through 1")
    i = int(found[0])
    share = magnitude[i] / (magnitude[i] - magnitude[i + 1])
    return float(math.exp(math.log(frequency[i]) + share * (math.log(frequency[i + 1]) - math.log(frequency[i]))))


def value_at(frequency, loop, at):
    """Complex loop gain at one frequency, interpolated in log frequency."""
    if not frequency[0] <= at <= frequency[-1]:
        raise WaveformError(f"no data at {at:.6g} Hz")
    position = np.log(frequency)
    return complex(np.interp(math.log(at), position, loop.real), np.interp(math.log(at), position, loop.imag))


def phase_margin(frequency, loop):
    """Crossover frequency and 180 degrees plus the loop's phase there.

    The phase is unwrapped from the lowest frequency, where a negative-feedback loop gain lies
    within a right angle or so of the positive real axis (an integrator at -90 degrees, the
    shunted summing node's lead up to +90), so a loop whose phase has passed -180 degrees
    before its crossover gets a negative margin rather than one near 360 degrees.
    """
    fc = crossover(frequency, loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > LOW_PHASE_MAX:
        raise WaveformError(f"the loop gain's phase is {phase[0]:.1f} degrees at {frequency[0]:.3g} Hz, "
                            "so it is not a negative-feedback loop there")
    return fc, 180.0 + float(np.interp(math.log(fc), np.log(frequency), phase))


def damping(frequency, loop):
    """Damping of the closed loop's dominant pole pair.

    The closed loop H = T/(1 + T) of a two-pole loop reaches -90 degrees at its natural
    frequency, where |H| = 1/(2 zeta), whether its poles are complex or real. A zero of the
    loop in the left half plane lifts the phase and raises the figure.
    """
    closed = loop / (1 + loop)
    phase = np.degrees(np.unwrap(np.angle(closed)))
    found = np.nonzero((phase[:-1] > -90) & (phase[1:] <= -90))[0]
    if found.size == 0:
        raise WaveformError("the closed loop's phase never reaches -90 degrees")
    i = int(found[0])
    share = (phase[i] + 90) / (phase[i] - phase[i + 1])
    magnitude = math.exp(math.log(abs(closed[i])) + share * (math.log(abs(closed[i + 1])) - math.log(abs(closed[i]))))
    return 1 / (2 * magnitude)


def loop_figures(frequency, amplify, reset, gain, open_loop=None):
    """Loop figures; the gain error takes open_loop as A0 where it is given, else the gain's lowest-frequency value."""
    cross_amplify, margin_amplify = phase_margin(frequency, amplify)
    cross_reset, margin_reset = phase_margin(frequency, reset)

    # static gain error of the closed loop, 1/(1 + A0 beta)
    beta = abs(value_at(frequency, amplify, BETA_FREQUENCY)) / abs(value_at(frequency, gain, BETA_FREQUENCY))
    open_loop = abs(gain[0]) if open_loop is None else open_loop
    return {
        "cross_amplify_mhz": cross_amplify / 1e6,
        "pm_amplify_deg": margin_amplify,
        "cross_reset_mhz": cross_reset / 1e6,
        "pm_reset_deg": margin_reset,
        "damping": damping(frequency, amplify),
        "beta": beta,
        "gain_error_pct": 100 / (1 + open_loop * beta),
    }


def read_loop_gains(path):
    """Frequency, the amplifying and reset loop gains, and the open-loop gain from the ac bench's loops.txt."""
    frequency, *columns = read_waveform(path, COLUMNS, first="frequency")
    tv_amplify, ti_amplify, tv_reset, ti_reset, gain = (columns[k] + 1j * columns[k + 1] for k in range(0, 10, 2))
    return frequency, middlebrook(tv_amplify, ti_amplify), middlebrook(tv_reset, ti_reset), gain


def read_loops(path, open_loop=None):
    """Loop figures of both phases from the ac bench's loops.txt."""
    return loop_figures(*read_loop_gains(path), open_loop)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "loops.txt")
    return report("loop", lambda: read_loops(path), (WaveformError, OSError))


if __name__ == "__main__":
    sys.exit(main())
