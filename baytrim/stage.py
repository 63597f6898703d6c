"""Figures of the whole-stage bench: calibration time, gain, offset and supply current.

The supply figure is the largest whole-period mean from enable on, since the stage is
clocked through start-up and calibration too; the mean after done is given beside it.
With chop = 1 the amplified samples after done are paired by the chopper state, and gain
and offset come from the means of the pairs.
"""

import os
import sys

import numpy as np

from baytrim.bench import CHOPS, GAINS, ChopError, GainError, SettingError, chop, gain, report
from baytrim.measure import END_MARGIN, WaveformError, edges, mean_over, phase_value, phases, read_waveform, worst

COLUMNS = ["v(out)", "v(phi1)", "v(phi2)", "v(vin)", "v(vcm)", "v(done)", "v(en)", "i(vsupply)", "v(g8)", "v(chs)"]

# The bench's input steps by 0.4 V over the gain, 0.1 V in gain 4 and 0.05 V in gain 8. A phase
# counts as above vcm from half that step, and as at vcm below 10 mV.
OUTPUT_STEP = 0.4
ABOVE_SHARE = 0.5
AT_VCM = 0.01

# The op-amp's offset reaches the stage's input as (1 + (Cs + Cfb)/Cfa)/8 = 10/8 in gain 8 and
# (1 + Cs/(Cfa + Cfb))/4 = 5/4 in gain 4, because fb follows out through the reset in both gains.
OFFSET_FACTOR = 1.25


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


def setting_of(time, g8, en, setting):
    """The gain setting, once the bench's g8 pin is found at its level all through the record."""
    if setting not in GAINS:
        raise GainError(f"gain {setting}: the stage has gains {' and '.join(map(str, GAINS))} only")
    supply = float(np.max(en))
    high = setting == 8
    wrong = (g8 < 0.5 * supply) if high else (g8 > 0.5 * supply)
    if np.any(wrong):
        at = float(time[np.argmax(wrong)])
        raise WaveformError(f"g8 is {'low' if high else 'high'} at {at * 1e6:.3f} us, so the record is not "
                            f"of gain {setting}")
    return setting


def amplified_levels(time, out, phi1, phi2, vin, vcm, after, setting):
    """End-of-phase output, input and common mode of the last phase at vcm and the last above it.

    The input is read at the start of the amplifying phase, where the network
    has just sampled it, and the output and vcm at the end, before the switches move.
    """
    level = 0.5 * float(np.max(phi1))
    above_vcm = ABOVE_SHARE * OUTPUT_STEP / setting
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
        elif input_step > above_vcm:
            above = levels
    if above is None or at_vcm is None:
        raise WaveformError(f"after done the bench needs an amplifying phase with vin at vcm "
                            f"and one with vin {above_vcm * 1e3:.0f} mV or more above it")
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


def chopper_of(time, chs, en, finish, chopper):
    """The chopper setting, once chs is found to toggle after done with chop = 1, and to stay low with chop = 0."""
    if chopper not in CHOPS:
        raise ChopError(f"chop {chopper}: the stage has chopper settings {' and '.join(map(str, CHOPS))} only")
    level = 0.5 * float(np.max(en))
    if not chopper:
        high = chs > level
        if np.any(high):
            raise WaveformError(f"chs is high at {float(time[np.argmax(high)]) * 1e6:.3f} us, so the record is not "
                                "of chop 0")
        return chopper
    toggles = np.concatenate([edges(time, chs, level), edges(time, chs, level, rising=False)])
    if not np.any(toggles > finish):
        raise WaveformError(f"chs does not toggle after done at {finish * 1e6:.3f} us, so the record is not of chop 1")
    return chopper


def amplified_samples(time, out, phi1, phi2, vin, vcm, chs, after):
    """Every amplifying phase after a time: its output, input and vcm, its reset level and its chopper state.

    The state is read from chs in the middle of the phase; True is state B.
    """
    level = 0.5 * float(np.max(phi1))
    samples = []
    for rise, fall in phases(time, phi2):
        if rise <= after:
            continue
        middle = 0.5 * (rise + fall)
        if phase_value(time, phi1, middle) > level:
            raise WaveformError(f"phi1 is high in the middle of the phi2 phase at {middle * 1e6:.3f} us "
                                "(is a phase inverted?)")
        end = fall - END_MARGIN
        samples.append({"rise": rise, "out": phase_value(time, out, end), "vin": phase_value(time, vin, rise),
                        "step": phase_value(time, vin, rise) - phase_value(time, vcm, rise),
                        "vcm": phase_value(time, vcm, end), "reset": reset_level(time, out, phi1, vcm, rise),
                        "state_b": phase_value(time, chs, middle) > level})
    return samples


def paired_levels(samples, setting):
    """The last pair of samples above vcm and the last pair at vcm.

    Consecutive samples are paired from the first after done. Each pair must hold one sample in
    state A and one in state B, at one input level.
    """
    if len(samples) % 2:
        raise WaveformError(f"{len(samples)} amplified samples after done, an odd count, so they can't be paired "
                            "by the chopper state")
    above_vcm = ABOVE_SHARE * OUTPUT_STEP / setting
    above, at_vcm = None, None
    for first, second in zip(samples[0::2], samples[1::2]):
        where = f"the samples at {first['rise'] * 1e6:.3f} and {second['rise'] * 1e6:.3f} us"
        if first["state_b"] == second["state_b"]:
            raise WaveformError(f"{where} are both in state {'B' if first['state_b'] else 'A'}, not one in each state")
        if abs(first["step"] - second["step"]) > AT_VCM:
            raise WaveformError(f"{where} have inputs {first['step'] * 1e3:.1f} and {second['step'] * 1e3:.1f} mV "
                                "from vcm, not one level")
        step = 0.5 * (first["step"] + second["step"])
        if abs(step) < AT_VCM:
            at_vcm = (first, second)
        elif step > above_vcm:
            above = (first, second)
    if above is None or at_vcm is None:
        raise WaveformError(f"after done the bench needs a pair of amplifying phases with vin at vcm "
                            f"and a pair with vin {above_vcm * 1e3:.0f} mV or more above it")
    return above, at_vcm


def mean(pair, key):
    return 0.5 * (pair[0][key] + pair[1][key])


def chopped_figures(time, out, phi1, phi2, vin, vcm, chs, finish, setting):
    """Gain and offset of the two-sample means, with each state's offset and the injection."""
    above, at_vcm = paired_levels(amplified_samples(time, out, phi1, phi2, vin, vcm, chs, finish), setting)
    offsets = [(sample["out"] - sample["vcm"]) / setting for sample in at_vcm]
    injections = [offset - OFFSET_FACTOR * sample["reset"] for offset, sample in zip(offsets, at_vcm)]
    offset, injection = 0.5 * sum(offsets), 0.5 * sum(injections)
    state_a, state_b = (offsets[0], offsets[1]) if at_vcm[1]["state_b"] else (offsets[1], offsets[0])
    return {
        "gain": (mean(above, "out") - mean(at_vcm, "out")) / (mean(above, "vin") - mean(at_vcm, "vin")),
        "offset_mv": offset * 1e3,
        "offset_a_mv": state_a * 1e3,
        "offset_b_mv": state_b * 1e3,
        "reset_offset_mv": mean(at_vcm, "reset") * 1e3,
        "injection_mv": injection * 1e3,
        "offset_less_injection_mv": (offset - injection) * 1e3,
    }


def held_figures(time, out, phi1, phi2, vin, vcm, finish, setting):
    """Gain and offset of the last amplified samples at vcm and above it, in state A."""
    (out_above, vin_above, _), (out_at_vcm, vin_at_vcm, vcm_level, start) = amplified_levels(
        time, out, phi1, phi2, vin, vcm, finish, setting)
    offset = (out_at_vcm - vcm_level) / setting
    reset = reset_level(time, out, phi1, vcm, start)

    # The reset phase holds vcm plus the op-amp's offset, which reaches the input as
    # OFFSET_FACTOR times that. What is left of the stage offset is the network's charge injection.
    return {
        "gain": (out_above - out_at_vcm) / (vin_above - vin_at_vcm),
        "offset_mv": offset * 1e3,
        "reset_offset_mv": reset * 1e3,
        "injection_mv": (offset - OFFSET_FACTOR * reset) * 1e3,
    }


def stage_figures(time, out, phi1, phi2, vin, vcm, done, en, supply, g8, chs, setting, chopper=0):
    setting = setting_of(time, g8, en, setting)
    enable, finish = done_time(time, en, done)
    chopper = chopper_of(time, chs, en, finish, chopper)
    if chopper:
        figures = chopped_figures(time, out, phi1, phi2, vin, vcm, chs, finish, setting)
    else:
        figures = held_figures(time, out, phi1, phi2, vin, vcm, finish, setting)
    return {
        "gain_setting": setting,
        "chop_setting": chopper,
        "done_us": (finish - enable) * 1e6,
        **figures,
        "supply_ua": peak_period_current(time, supply, phi1, enable) * 1e6,
        "supply_done_ua": supply_current(time, supply, phi1, finish) * 1e6,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "stage.txt")
    return report("stage", lambda: stage_figures(*read_waveform(path, COLUMNS), gain(), chop()),
                  (WaveformError, SettingError, OSError))


if __name__ == "__main__":
    sys.exit(main())
