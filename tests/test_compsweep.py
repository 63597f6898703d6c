"""Known-answer tests of the compensation sweep's first-peak measurement and its deck edits."""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from baytrim.measure import WaveformError, read_waveform
from baytrim.spice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("compsweep", ROOT / "benches" / "compsweep.py")
compsweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compsweep)

WN = 2 * math.pi * 2e6
EDGE = 5e-9
STEP = 1e-9


def second_order(t, zeta):
    """Unit step response of wn^2 / (s^2 + 2 zeta wn s + wn^2), zero before t = 0."""
    tau = np.clip(t, 0.0, None)
    if zeta < 1:
        wd = WN * math.sqrt(1 - zeta * zeta)
        y = 1 - np.exp(-zeta * WN * tau) * (np.cos(wd * tau) + zeta / math.sqrt(1 - zeta * zeta) * np.sin(wd * tau))
    else:
        root = math.sqrt(zeta * zeta - 1)
        fast, slow = WN * (zeta + root), WN * (zeta - root)
        y = 1 - (fast * np.exp(-slow * tau) - slow * np.exp(-fast * tau)) / (fast - slow)
    return np.where(t > 0, y, 0.0)


def peak_of(zeta):
    """First peak past the final value of the unit step, as a fraction of the step."""
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


def record(steps, stop=20e-6):
    """Time, out and phi2 for amplifying phases of 4 us from 1 us and 11 us.

    steps holds (level before, level after, zeta) for each phase; out holds between phases.
    """
    time = np.arange(0.0, stop + STEP / 2, STEP)
    phi2 = np.zeros_like(time)
    out = np.full_like(time, steps[0][0])
    for number, (before, after, zeta) in enumerate(steps):
        rise = 1e-6 + number * 10e-6
        fall = rise + 4e-6
        phi2 += 1.2 * np.clip(np.minimum((time - rise) / EDGE + 0.5, (fall - time) / EDGE + 0.5), 0.0, 1.0)
        inside = time >= rise
        out = np.where(inside, before + (after - before) * second_order(time - rise, zeta), out)
    return time, out, phi2


# known peaks

@pytest.mark.parametrize("zeta", [0.5, 0.7, 0.9])
def test_rising_step_peak(zeta):
    time, out, phi2 = record([(0.3, 0.7, zeta)])
    assert compsweep.overshoot(time, out, phi2) == pytest.approx(peak_of(zeta), rel=1e-3)


@pytest.mark.parametrize("zeta", [0.5, 0.8])
def test_falling_step_peak_counts_outward(zeta):
    # The falling step's first peak lies below its final value; it counts as a positive excursion.
    time, out, phi2 = record([(0.7, 0.3, zeta)])
    assert compsweep.overshoot(time, out, phi2) == pytest.approx(peak_of(zeta), rel=1e-3)


def test_peak_is_a_fraction_of_the_step():
    # the same loop with a 0.6 V step has the same fraction
    small = compsweep.overshoot(*record([(0.3, 0.7, 0.6)]))
    large = compsweep.overshoot(*record([(0.2, 0.8, 0.6)]))
    assert large == pytest.approx(small, rel=1e-6)
    assert small == pytest.approx(peak_of(0.6), rel=1e-3)


def test_monotonic_step_has_no_peak():
    figure = compsweep.overshoot(*record([(0.3, 0.7, 1.5)]))
    assert -1e-6 < figure <= 0.0
    assert figure < compsweep.MONOTONIC


def test_worst_phase_in_either_order():
    first = compsweep.overshoot(*record([(0.3, 0.7, 0.5), (0.7, 0.3, 0.8)]))
    second = compsweep.overshoot(*record([(0.3, 0.7, 0.8), (0.7, 0.3, 0.5)]))
    assert first == pytest.approx(peak_of(0.5), rel=1e-3)
    assert second == pytest.approx(peak_of(0.5), rel=1e-3)


def test_small_steps_are_left_out():
    # a 0.2 V phase with a large peak does not count; the 0.4 V phase does
    figure = compsweep.overshoot(*record([(0.3, 0.5, 0.3), (0.5, 0.9, 0.8)]))
    assert figure == pytest.approx(peak_of(0.8), rel=1e-3)


def test_band_edge():
    # a peak of 0.1% of the step sits at the band
    zeta = -math.log(1e-3) / math.sqrt(math.pi ** 2 + math.log(1e-3) ** 2)
    figure = compsweep.overshoot(*record([(0.3, 0.7, zeta)]))
    assert figure == pytest.approx(compsweep.BAND, rel=1e-2)


# inputs that must fail

def test_no_large_step_fails():
    with pytest.raises(WaveformError):
        compsweep.overshoot(*record([(0.3, 0.5, 0.5)]))


def test_record_cut_inside_a_phase_fails():
    time, out, phi2 = record([(0.3, 0.7, 0.5)])
    keep = time < 3e-6
    with pytest.raises(WaveformError):
        compsweep.overshoot(time[keep], out[keep], phi2[keep])


def test_clock_never_high_fails():
    time, out, _ = record([(0.3, 0.7, 0.5)])
    with pytest.raises(WaveformError):
        compsweep.overshoot(time, out, np.zeros_like(time))


def test_not_a_number_fails():
    time, out, phi2 = record([(0.3, 0.7, 0.5)])
    out[len(out) // 3] = np.nan
    with pytest.raises(WaveformError):
        compsweep.overshoot(time, out, phi2)


def test_unequal_lengths_fail():
    time, out, phi2 = record([(0.3, 0.7, 0.5)])
    with pytest.raises(WaveformError):
        compsweep.overshoot(time, out[:-1], phi2)


def test_time_backwards_fails():
    time, out, phi2 = record([(0.3, 0.7, 0.5)])
    time = time.copy()
    time[100], time[101] = time[101], time[100]
    with pytest.raises(WaveformError):
        compsweep.overshoot(time, out, phi2)


@pytest.mark.parametrize("name", ["wave_empty.txt", "wave_header_only.txt", "wave_short.txt", "wave_text.txt",
                                  "wave_nan.txt", "wave_ragged.txt", "wave_missing_column.txt"])
def test_garbled_files_fail(name):
    with pytest.raises(WaveformError):
        compsweep.overshoot(*read_waveform(CASES / name, ["v(out)", "v(phi2)"]))


# the decks' chopper state

def test_chop_replaces_the_held_state():
    text = "* deck\n.param gain=4\n.param chop=0\nvchs chs 0 {vdd*chop}\n"
    assert ".param chop=1\n" in compsweep.with_chop(text, 1)
    assert ".param chop=0" not in compsweep.with_chop(text, 1)
    assert compsweep.with_chop(text, 0) == text


@pytest.mark.parametrize("text", ["* deck\n.param gain=4\n", "* deck\n.param chop=0\n.param chop=0\n",
                                  "* deck\n.param chop=1\n"])
def test_chop_needs_one_default(text):
    with pytest.raises(SimulationError):
        compsweep.with_chop(text, 1)


@pytest.mark.parametrize("deck", [compsweep.DECK, compsweep.AC_DECK])
def test_bench_decks_take_both_states(deck):
    corner = compsweep.corners()["tt"]
    for chop in compsweep.CHOPS:
        text = compsweep.deck_text(deck, corner, "1.1p", "25k", 8, chop)
        assert f".param chop={chop}\n" in text
        assert ".param gain=8\n" in text
