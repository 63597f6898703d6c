"""Figures of the whole-stage bench: calibration time, gain, offset and supply current.

The supply figure is the largest whole-period mean from enable on, since the stage is
clocked through start-up and calibration too; the mean after done is given beside it.
"""

import os
import sys

import numpy as np

from baytrim.bench import report
from baytrim.measure import END_MARGIN, WaveformError, edges, mean_over, phase_value, phases, read_waveform, worst

COLUMNS = ["v(out)", "v(phi1)", "v(phi2)", "v(vin)", "v(vcm)", "v(done)", "v(en)", "i(vsupply)"]

# input steps that tell the two kinds of amplifying phase apart
AT_VCM = 0.01
ABOVE_VCM = 0.05


def done_time(time, en, done):
    """Seconds from the first rise of en to the next rise of done, both at half the supply."""
    level = 0.5 * float(np.max(en))
    enables = edges(time, en, level)
    if enables.size == 0:
        raise WaveformError("en never rises")
    dones = edges(time, done, level)
    dones = dones[dones > enables[0]]
    if dones.size == 0:
        raise WaveformError(f"done never rises after en at {enables[0] * 1e6:.3f} us")
    return float(enables[0]), float(dones[0])


def amplified_levels(time, out, phi1, phi2, vin, vcm, after):
    """End-of-phase output, input and common mode of the last phase at vcm and the last above it.

    The input is read at the start of the amplifying phase, where the network
    has just sampled it, and the output and vcm at the end, before the switches move.
    """
    level = 0.5 * float(np.max(phi1))
    above, at_vcm = None, None
    for rise, fall in phases(time, phi2):
        if rise <= after:
            continue
        middle = 0.5 * (rise + fall)
        if phase_value(time, phi1, middle) > level:
            raise WaveformError(f"phi1 is high in the middle of the phi2 phase at {middle * 1e6:.3f} us "
                                "(is a phase inverted?)")
        input_step = phase_value(time, vin, rise) - phase_value(time, vcm, rise)
        end = fall - END_MARGIN
        levels = (phase_value(time, out, end), phase_value(time, vin, rise), phase_value(time, vcm, end))
        if abs(input_step) < AT_VCM:
            at_vcm = levels + (rise,)
        elif input_step > ABOVE_VCM:
            above = levels
    if above is None or at_vcm is None:
        raise WaveformError("after done the bench needs an amplifying phase with vin at vcm "
                            "and one with vin above vcm")
    return above, at_vcm


def reset_level(time, out, phi1, vcm, before):
    """Output less vcm at the end of the last reset phase before a time, before the switches
    move: the op-amp's own offset."""
    level = 0.5 * float(np.max(phi1))
    ends = edges(time, phi1, level, rising=False)
    ends = ends[ends < before]
    if ends.size == 0:
        raise WaveformError(f"no reset phase ends before {before * 1e6:.3f} us")
    end = ends[-1] - END_MARGIN
    return phase_value(time, out, end) - phase_value(time, vcm, end)


def period_starts(time, phi1, after):
    """Rising phi1 edges after a time, which bound the whole clock periods."""
    level = 0.5 * float(np.max(phi1))
    starts = edges(time, phi1, level)
    starts = starts[starts > after]
    if starts.size < 2:
        raise WaveformError(f"less than one whole clock period after {after * 1e6:.3f} us")
    return starts


def supply_current(time, supply, phi1, after):
    """Mean supply current over whole clock periods after a time, as a magnitude."""
    starts = period_starts(time, phi1, after)
    return abs(mean_over(time, supply, starts[0], starts[-1]))


def peak_period_current(time, supply, phi1, after):
    """Largest mean supply current of any whole clock period after a time, as a magnitude."""
    starts = period_starts(time, phi1, after)
    return worst(abs(mean_over(time, supply, begin, end)) for begin, end in zip(starts[:-1], starts[1:]))


def stage_figures(time, out, phi1, phi2, vin, vcm, done, en, supply):
    enable, finish = done_time(time, en, done)
    (out_above, vin_above, _), (out_at_vcm, vin_at_vcm, vcm_level, start) = amplified_levels(
        time, out, phi1, phi2, vin, vcm, finish)
    offset = (out_at_vcm - vcm_level) / 4
    reset = reset_level(time, out, phi1, vcm, start)

    # The reset phase holds vcm plus the op-amp offset, which the noise gain of 5 makes 1.25 times
    # that at the input. What is left of the stage offset is the network's charge injection.
    return {
        "done_us": (finish - enable) * 1e6,
        "gain": (out_above - out_at_vcm) / (vin_above - vin_at_vcm),
        "offset_mv": offset * 1e3,
        "reset_offset_mv": reset * 1e3,
        "injection_mv": (offset - 1.25 * reset) * 1e3,
        "supply_ua": peak_period_current(time, supply, phi1, enable) * 1e6,
        "supply_done_ua": supply_current(time, supply, phi1, finish) * 1e6,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "stage.txt")
    return report("stage", lambda: stage_figures(*read_waveform(path, COLUMNS)), (WaveformError, OSError))


if __name__ == "__main__":
    sys.exit(main())
