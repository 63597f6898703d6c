"""Tests of the waveform measurements on signals with known answers."""

import math
import os
import re
from pathlib import Path

import numpy as np
import pytest

from baytrim import settle, stage
from baytrim.bench import ChopError, GainError
from baytrim.measure import (WaveformError, edges, mean_over, phase_value, phases, read_waveform,
                             settling_time, worst)

CASES = Path(__file__).parent / "cases"
SETTLE_COLUMNS = ["v(out)", "v(phi2)", "v(vin)"]


# analytic steps

def second_order_step(t, zeta, wn):
    """Unit step response of wn^2 / (s^2 + 2 zeta wn s + wn^2), zero before t = 0."""
    t = np.asarray(t, dtype=float)
    tau = np.clip(t, 0.0, None)
    if zeta < 1:
        wd = wn * math.sqrt(1 - zeta * zeta)
        y = 1 - np.exp(-zeta * wn * tau) * (np.cos(wd * tau) + zeta / math.sqrt(1 - zeta * zeta) * np.sin(wd * tau))
    elif zeta == 1:
        y = 1 - np.exp(-wn * tau) * (1 + wn * tau)
    else:
        root = math.sqrt(zeta * zeta - 1)
        fast, slow = wn * (zeta + root), wn * (zeta - root)
        y = 1 - (fast * np.exp(-slow * tau) - slow * np.exp(-fast * tau)) / (fast - slow)
    return np.where(t > 0, y, 0.0)


def reference_settling(function, start, stop, band, points=200001):
    """Settling time found on the analytic function, by a dense grid and bisection."""
    final = function(stop)
    tolerance = band * abs(final - function(start))
    grid = np.linspace(start, stop, points)
    outside = np.nonzero(np.abs(function(grid) - final) > tolerance)[0]
    low, high = grid[outside[-1]], grid[outside[-1] + 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(function(middle) - final) > tolerance:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high) - start


def irregular_time(stop, mean_step, seed=1):
    """Uneven time points like a simulator's, from 0 to stop."""
    generator = np.random.default_rng(seed)
    steps = mean_step * generator.uniform(0.3, 1.7, int(2 * stop / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


EDGE = 5e-9


def clock(time, high_from, high_to, period=10e-6):
    """Periodic 1.2 V clock with 5 ns edges centred on high_from and high_to."""
    corners = [0.0, high_from - EDGE / 2, high_from + EDGE / 2, high_to - EDGE / 2, high_to + EDGE / 2, period]
    return np.interp(time % period, corners, [0.0, 0.0, 1.2, 1.2, 0.0, 0.0])


def with_clock_corners(time, edge_times, stop, period=10e-6):
    """Add the clock corners of every period, so that crossings fall exactly on an edge."""
    starts = np.arange(0.0, stop, period)
    corners = np.concatenate([starts + edge + offset for edge in edge_times for offset in (-EDGE / 2, EDGE / 2)])
    return np.union1d(time, corners[(corners > 0) & (corners < stop)])


def ramp(time, at, high=1.2):
    """Step with a 5 ns edge centred on at."""
    return np.clip((time - at) / EDGE + 0.5, 0.0, 1.0) * high


# settling_time

def test_first_order_closed_form():
    tau = 0.4e-6
    start, stop = 1e-6, 21e-6
    time = irregular_time(25e-6, 5e-9)
    wave = 0.3 + 0.4 * np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    # the value at stop is 1 - 3e-22 of the step, so the band is exact
    expected = tau * math.log(1e3)
    assert settling_time(time, wave, start, stop, 1e-3) == pytest.approx(expected, rel=2e-3)
    assert settling_time(time, wave, start, stop, 1e-2) == pytest.approx(tau * math.log(1e2), rel=2e-3)


@pytest.mark.parametrize("zeta", [0.3, 0.6, 0.91])
def test_underdamped_matches_dense_reference(zeta):
    wn = 2 * math.pi * 1e6
    start, stop = 2e-6, 22e-6
    time = irregular_time(24e-6, 4e-9, seed=2)

    def analytic(t):
        return 0.3 + 0.4 * second_order_step(np.asarray(t) - start, zeta, wn)

    for band in (1e-3, 1e-2):
        expected = reference_settling(analytic, start, stop, band)
        measured = settling_time(time, analytic(time), start, stop, band)
        assert measured == pytest.approx(expected, rel=5e-3, abs=2e-9)


def test_underdamped_envelope_bound():
    # the last exit from the band lies inside the envelope's settling time
    # and within one half-period of damped ringing of it
    zeta, wn = 0.5, 2 * math.pi * 1e6
    time = irregular_time(20e-6, 4e-9, seed=3)
    measured = settling_time(time, second_order_step(time, zeta, wn), 0.0, 20e-6, 1e-3)
    envelope = -math.log(1e-3 * math.sqrt(1 - zeta * zeta)) / (zeta * wn)
    half_period = math.pi / (wn * math.sqrt(1 - zeta * zeta))
    assert envelope - half_period < measured <= envelope


@pytest.mark.parametrize("zeta", [1.0, 1.5, 3.0])
def test_overdamped_matches_dense_reference(zeta):
    wn = 2 * math.pi * 1e6
    start, stop = 0.5e-6, 40e-6
    time = irregular_time(41e-6, 5e-9, seed=4)

    def analytic(t):
        return 0.7 - 0.4 * second_order_step(np.asarray(t) - start, zeta, wn)

    expected = reference_settling(analytic, start, stop, 1e-3)
    assert settling_time(time, analytic(time), start, stop, 1e-3) == pytest.approx(expected, rel=5e-3)


def test_falling_step_settles_like_rising():
    zeta, wn = 0.6, 2 * math.pi * 1e6
    time = irregular_time(20e-6, 4e-9, seed=5)
    rising = 0.3 + 0.4 * second_order_step(time - 1e-6, zeta, wn)
    falling = 1.0 - rising
    assert settling_time(time, falling, 1e-6, 19e-6, 1e-3) == pytest.approx(
        settling_time(time, rising, 1e-6, 19e-6, 1e-3), rel=1e-9)


def test_settling_counts_from_start():
    time = irregular_time(20e-6, 4e-9, seed=6)
    wave = second_order_step(time - 5e-6, 0.7, 2 * math.pi * 1e6)
    early = settling_time(time, wave, 5e-6, 19e-6, 1e-3)
    late = settling_time(time, second_order_step(time - 7e-6, 0.7, 2 * math.pi * 1e6), 7e-6, 19e-6, 1e-3)
    assert early == pytest.approx(late, rel=5e-3)
    assert 1e-6 < early < 3e-6


def test_settling_rejects_truncated_window():
    time = np.linspace(0, 10e-6, 1001)
    wave = second_order_step(time - 1e-6, 0.7, 2 * math.pi * 1e6)
    with pytest.raises(WaveformError):
        settling_time(time, wave, 1e-6, 12e-6, 1e-3)
    with pytest.raises(WaveformError):
        settling_time(time, wave, -1e-6, 9e-6, 1e-3)


def test_settling_needs_a_sample_inside():
    time = np.array([0.0, 1e-6, 2e-6])
    with pytest.raises(WaveformError):
        settling_time(time, np.array([0.0, 0.0, 1.0]), 1.2e-6, 1.8e-6, 1e-3)


def test_settling_needs_a_step():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(WaveformError):
        settling_time(time, np.full(11, 0.3), 0.0, 1e-6, 1e-3)


# edges, phase_value, mean_over, worst

def test_edges_on_a_triangle():
    time = np.linspace(0, 4e-6, 401)
    wave = np.interp(time, [0, 1e-6, 2e-6, 3e-6, 4e-6], [0, 1.2, 0, 1.2, 0])
    assert edges(time, wave, 0.6) == pytest.approx([0.5e-6, 2.5e-6], abs=1e-15)
    assert edges(time, wave, 0.6, rising=False) == pytest.approx([1.5e-6, 3.5e-6], abs=1e-15)
    assert edges(time, wave, 0.3) == pytest.approx([0.25e-6, 2.25e-6], abs=1e-15)


def test_edges_interpolate_between_coarse_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    wave = np.array([0.0, 0.2, 1.0, 1.0])
    assert edges(time, wave, 0.6) == pytest.approx([1.5])
    assert edges(time, wave, 0.6, rising=False).size == 0


def test_phase_value():
    time = np.array([0.0, 1e-6, 3e-6])
    wave = np.array([0.0, 1.0, 0.0])
    assert phase_value(time, wave, 2e-6) == pytest.approx(0.5)
    assert phase_value(time, wave, 3e-6) == pytest.approx(0.0)
    with pytest.raises(WaveformError):
        phase_value(time, wave, 3.1e-6)
    with pytest.raises(WaveformError):
        phase_value(time, wave, -1e-9)


def test_mean_over():
    time = irregular_time(30e-6, 10e-9, seed=7)
    period = 10e-6
    ripple = -(10e-6 + 5e-6 * np.sin(2 * math.pi * time / period))
    assert mean_over(time, ripple, 3e-6, 23e-6) == pytest.approx(-10e-6, rel=1e-4)
    assert mean_over(time, time, 5e-6, 15e-6) == pytest.approx(10e-6, rel=1e-9)
    with pytest.raises(WaveformError):
        mean_over(time, ripple, 25e-6, 35e-6)
    with pytest.raises(WaveformError):
        mean_over(time, ripple, 5e-6, 5e-6)


def test_worst_in_both_orders():
    assert worst([1.0, 3.0]) == 3.0
    assert worst([3.0, 1.0]) == 3.0
    with pytest.raises(WaveformError):
        worst([])


def test_phases_pairs_and_truncation():
    time = with_clock_corners(np.linspace(0, 30e-6, 301), [5e-6, 9e-6], 30e-6)
    wave = clock(time, 5e-6, 9e-6)
    pairs = phases(time, wave)
    assert np.ravel(pairs) == pytest.approx([5e-6, 9e-6, 15e-6, 19e-6, 25e-6, 29e-6], abs=1e-15)
    cut = time < 27e-6
    with pytest.raises(WaveformError, match="cut short"):
        phases(time[cut], wave[cut])
    # a clock that starts high has no complete first period
    inverted = phases(time[cut], 1.2 - wave[cut])
    assert np.ravel(inverted) == pytest.approx([9e-6, 15e-6, 19e-6, 25e-6], abs=1e-15)


# read_waveform

def test_read_good_file():
    time, out, vin = read_waveform(CASES / "wave_good.txt", ["v(out)", "v(vin)"])
    assert time == pytest.approx([0, 1e-6, 2e-6, 3e-6])
    assert out == pytest.approx([0.3, 0.35, 0.5, 0.7])
    assert vin[-1] == pytest.approx(0.4)


def test_read_branch_current_alias(tmp_path):
    path = tmp_path / "current.txt"
    path.write_text(" time  vsupply#branch\n 0 -1e-5\n 1e-6 -2e-5\n 2e-6 -1e-5\n")
    time, supply = read_waveform(path, ["i(vsupply)"])
    assert supply[1] == pytest.approx(-2e-5)


@pytest.mark.parametrize("name", [
    "wave_missing_column.txt", "wave_nan.txt", "wave_text.txt", "wave_empty.txt",
    "wave_backwards.txt", "wave_short.txt", "wave_ragged.txt", "wave_header_only.txt",
    "no_such_file.txt",
])
def test_read_bad_files(name):
    with pytest.raises(WaveformError):
        read_waveform(CASES / name, SETTLE_COLUMNS)


# settle bench

PERIOD = 10e-6


def clocked_stage(amplify_zetas, inverted=False, cut=None, seed=8, drifts=None):
    """Waveforms of a clocked gain-of-4 stage with one second-order response per period.

    Period k samples on phi1 (0.1 to 4.9 us) and amplifies on phi2 (5.1 to
    9.9 us). Even periods have vin = vcm + 0.1 V and odd ones vin = vcm, so
    every other amplifying phase is a 0.4 V step. drifts maps a period to a
    slope in V/s that the output follows through that amplifying phase.
    Returns the waveforms and the analytic output for the reference.
    """
    vcm, wn = 0.3, 2 * math.pi * 1e6
    count = len(amplify_zetas)
    stop = count * PERIOD + 1e-6
    time = with_clock_corners(irregular_time(stop, 5e-9, seed=seed), [0.1e-6, 4.9e-6, 5.1e-6, 9.9e-6], stop)
    phase_in_period = time % PERIOD
    phi1 = clock(time, 0.1e-6, 4.9e-6)
    phi2 = clock(time, 5.1e-6, 9.9e-6)
    index = np.minimum((time // PERIOD).astype(int), count - 1)
    # vin changes in the middle of phi1, well before sampling ends
    vin = np.where(((time + 7.5e-6) // PERIOD).astype(int) % 2 == 1, vcm + 0.1, vcm)

    def analytic(t, k):
        step = 0.4 if k % 2 == 0 else 0.0
        elapsed = np.asarray(t) - (k * PERIOD + 5.1e-6)
        slope = (drifts or {}).get(k, 0.0)
        return vcm + step * second_order_step(elapsed, amplify_zetas[k], wn) + slope * np.clip(elapsed, 0.0, None)

    out = np.full_like(time, vcm)
    for k in range(count):
        amplifying = (index == k) & (phase_in_period >= 5.1e-6)
        out[amplifying] = analytic(time[amplifying], k)
        # fast reset back to vcm in the next sampling phase
        resetting = (time >= (k + 1) * PERIOD) & (time < (k + 1) * PERIOD + 5.1e-6)
        level = analytic((k + 1) * PERIOD, k) - vcm
        out[resetting] = vcm + level * np.exp(-(time[resetting] - (k + 1) * PERIOD) / 0.2e-6)
    if inverted:
        phi2 = 1.2 - phi2
    if cut is not None:
        keep = time < cut
        time, out, phi1, phi2, vin = time[keep], out[keep], phi1[keep], phi2[keep], vin[keep]
    return time, out, phi1, phi2, vin, analytic


def expected_settling(analytic, k, band):
    rise = k * PERIOD + 5.1e-6
    fall = k * PERIOD + 9.9e-6
    return reference_settling(lambda t: analytic(t, k), rise, fall, band)


@pytest.mark.parametrize("zetas", [[0.3, 0.7, 0.8, 0.7], [0.8, 0.7, 0.3, 0.7]])
def test_settle_picks_the_worst_phase_in_either_order(zetas):
    time, out, _, phi2, vin, analytic = clocked_stage(zetas)
    figures = settle.settle_figures(time, out, phi2, vin)
    slow = zetas.index(0.3)
    fast = zetas.index(0.8)
    assert figures["settle_us"] == pytest.approx(expected_settling(analytic, slow, 1e-3) * 1e6, rel=5e-3)
    assert figures["settle_1pct_us"] == pytest.approx(expected_settling(analytic, slow, 1e-2) * 1e6, rel=5e-3)
    assert figures["settle_us"] > 1.5 * expected_settling(analytic, fast, 1e-3) * 1e6


@pytest.mark.parametrize("cut", [None, 38e-6])
def test_settle_inverted_phi2_fails(cut):
    # the first run ends with the inverted phi2 high, the second with it low
    time, out, _, phi2, vin, _ = clocked_stage([0.6, 0.6, 0.6, 0.6], inverted=True, cut=cut)
    with pytest.raises(WaveformError, match="inverted"):
        settle.settle_figures(time, out, phi2, vin)


def test_settle_without_a_step_fails():
    time, out, _, phi2, vin, _ = clocked_stage([0.6, 0.6])
    with pytest.raises(WaveformError):
        settle.settle_figures(time, np.full_like(out, 0.3), phi2, vin)


def expected_drift_mv(slope):
    # from 1.5 us after phi2 rises to 50 ns before it falls (5.1 to 9.9 us)
    return abs(slope) * (9.9e-6 - 0.05e-6 - 5.1e-6 - 1.5e-6) * 1e3


@pytest.mark.parametrize("drifts", [{1: -30.0, 3: 10.0}, {1: 10.0, 3: -30.0}])
def test_drift_picks_the_largest_in_either_order(drifts):
    time, out, _, phi2, vin, _ = clocked_stage([0.6, 0.6, 0.6, 0.6], drifts=drifts)
    assert settle.held_drift(time, out, phi2, vin) == pytest.approx(expected_drift_mv(30.0), rel=1e-3)


def test_drift_is_a_magnitude():
    time, out, _, phi2, vin, _ = clocked_stage([0.6, 0.6, 0.6, 0.6], drifts={3: -50.0})
    assert settle.held_drift(time, out, phi2, vin) == pytest.approx(expected_drift_mv(50.0), rel=1e-3)
    assert expected_drift_mv(50.0) == pytest.approx(0.1625)


def test_drift_ignores_the_steps_and_the_first_phase():
    # a drift on a step phase, or on the first phase, is no held-output drift
    time, out, _, phi2, vin, _ = clocked_stage([0.6, 0.6, 0.6, 0.6], drifts={0: -80.0, 2: 60.0, 3: 5.0})
    assert settle.held_drift(time, out, phi2, vin) == pytest.approx(expected_drift_mv(5.0), rel=1e-3)


def test_drift_needs_a_phase_at_the_reset_level():
    time, out, _, phi2, vin, _ = clocked_stage([0.6, 0.6])
    with pytest.raises(WaveformError, match="reset level"):
        settle.held_drift(time, out, phi2, vin + 0.05)


def write_waveform(path, time, columns):
    names = " ".join(f"{name:>18}" for name in columns)
    rows = np.column_stack([time, *columns.values()])
    np.savetxt(path, rows, fmt="%.10e", header=f"{'time':>16} {names}", comments=" ")


def write_settle_pair(folder, tuned=(0.6, 0.6, 0.5, 0.6), monotonic=(1.2, 1.2, 1.2, 1.2)):
    paths = []
    for name, zetas in (("settle.txt", tuned), ("settle_mono.txt", monotonic)):
        time, out, _, phi2, vin, analytic = clocked_stage(list(zetas))
        write_waveform(folder / name, time, {"v(out)": out, "v(phi2)": phi2, "v(vin)": vin})
        paths.append((folder / name, analytic))
    return paths


def test_settle_command(tmp_path, capsys):
    (tuned_path, tuned), (monotonic_path, monotonic) = write_settle_pair(tmp_path)
    assert settle.main([str(tuned_path), str(monotonic_path)]) == 0
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert set(printed) == {"settle_us", "settle_1pct_us", "settle_mono_us", "settle_ratio", "drift_mv"}
    assert printed["drift_mv"] == pytest.approx(0.0, abs=1e-9)
    fast = expected_settling(tuned, 2, 1e-3) * 1e6
    slow = expected_settling(monotonic, 0, 1e-3) * 1e6
    assert printed["settle_us"] == pytest.approx(fast, rel=5e-3)
    assert printed["settle_mono_us"] == pytest.approx(slow, rel=5e-3)
    assert printed["settle_ratio"] == pytest.approx(slow / fast, rel=1e-2)
    assert printed["settle_ratio"] > 1


def test_settle_command_keeps_the_order_of_its_files(tmp_path, capsys):
    (tuned, _), (monotonic, _) = write_settle_pair(tmp_path)
    assert settle.main([str(tuned), str(monotonic)]) == 0
    forward = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert settle.main([str(monotonic), str(tuned)]) == 0
    backward = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(forward["settle_ratio"]) == pytest.approx(1 / float(backward["settle_ratio"]), rel=1e-4)
    assert forward["settle_us"] == backward["settle_mono_us"]


def test_settle_command_fails_on_truncated_file(tmp_path, capsys):
    (good, _), _ = write_settle_pair(tmp_path)
    time, out, _, phi2, vin, _ = clocked_stage([0.6, 0.6, 0.6], cut=27e-6)
    path = tmp_path / "cut.txt"
    write_waveform(path, time, {"v(out)": out, "v(phi2)": phi2, "v(vin)": vin})
    assert settle.main([str(path), str(good)]) != 0
    assert settle.main([str(good), str(path)]) != 0
    assert "settle:" in capsys.readouterr().err


def test_settle_command_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    (good, _), _ = write_settle_pair(tmp_path)
    assert settle.main([str(good), str(tmp_path / "missing.txt")]) != 0
    assert "missing.txt: no such waveform file" in capsys.readouterr().err
    # with no files named it simulates, which needs the sign-off's netlist
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert settle.main([]) == 2


MILLER_NETLIST = """* opamp, extracted
.subckt opamp vdd vss inp inn out vbp trima trimb
X1 zc out cap_cmim l=27.08u w=27.08u
X6 trimb zc vss rppd l=23.09u w=1u b=3 ps=0.18u
X7 out vbp vdd vdd sg13_lv_pmos w=6u l=3u
.ends
.subckt network vdd vss out inn
X1 inn out cap_cmim l=16.3u w=16.3u
.ends
"""


def test_miller_resized_draws_the_capacitor_square():
    text = settle.miller_resized(MILLER_NETLIST, 1.5e-12)
    line = next(line for line in text.splitlines() if line.startswith("X1 zc"))
    # 1.5 pF at 1.5 fF/um2 is a 31.62 um square
    assert "w=31.62u" in line and "l=31.62u" in line and "27.08" not in line
    assert "X1 inn out cap_cmim l=16.3u w=16.3u" in text


def test_miller_resized_needs_exactly_one_capacitor():
    with pytest.raises(settle.SimulationError):
        settle.miller_resized(MILLER_NETLIST.replace("X1 zc out", "X1 zc vss"), 1.5e-12)
    twice = MILLER_NETLIST.replace("X6 trimb", "X2 out zc cap_cmim l=1u w=1u\nX6 trimb")
    with pytest.raises(settle.SimulationError):
        settle.miller_resized(twice, 1.5e-12)


def test_settle_command_needs_both_files(tmp_path, capsys):
    (good, _), _ = write_settle_pair(tmp_path)
    assert settle.main([str(good)]) == 2


def signoff_variables(monkeypatch, **settings):
    """Every SIGNOFF_ variable cleared, then the given ones set."""
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)
    for name, value in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(value))


def fake_settle_runs(monkeypatch):
    """Stands in for ngspice in the settle bench: writes a waveform and keeps each run's folder and settings."""
    runs = []

    def fake_run(folder, name, text):
        settings = dict(re.findall(r"(?m)^\.param (gain|chop)=(\S+)$", text))
        runs.append((Path(folder).name, settings["gain"], settings["chop"]))
        zetas = [0.6, 0.6, 0.5, 0.6] if Path(folder).name == "tuned" else [1.2, 1.2, 1.2, 1.2]
        time, out, _, phi2, vin, _ = clocked_stage(zetas)
        write_waveform(Path(folder) / "settle.txt", time, {"v(out)": out, "v(phi2)": phi2, "v(vin)": vin})
        return ""

    monkeypatch.setattr(settle, "run", fake_run)
    return runs


@pytest.mark.parametrize("setting", [4, 8])
def test_settle_with_chop_runs_the_tuned_amplifier_alone(setting, tmp_path, monkeypatch, capsys):
    (tmp_path / "cells.spice").write_text(MILLER_NETLIST)
    signoff_variables(monkeypatch, dir=tmp_path / "run", header="h", netlist=tmp_path / "cells.spice", gain=setting, chop="1")
    runs = fake_settle_runs(monkeypatch)
    assert settle.main([]) == 0
    assert runs == [("tuned", str(setting), "1")]
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["gain_setting", "chop_setting", "settle_us", "settle_1pct_us", "drift_mv"]
    assert (printed["gain_setting"], printed["chop_setting"]) == (str(setting), "1")


def test_settle_without_chop_compares_the_monotonic_tuning(tmp_path, monkeypatch, capsys):
    (tmp_path / "cells.spice").write_text(MILLER_NETLIST)
    signoff_variables(monkeypatch, dir=tmp_path / "run", header="h", netlist=tmp_path / "cells.spice")
    runs = fake_settle_runs(monkeypatch)
    assert settle.main([]) == 0
    assert runs == [("tuned", "4", "0"), ("monotonic", "4", "0")]
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["gain_setting", "chop_setting", "settle_us", "settle_1pct_us", "settle_mono_us",
                             "settle_ratio", "drift_mv"]
    assert printed["chop_setting"] == "0"
    assert float(printed["settle_ratio"]) > 1


@pytest.mark.parametrize("text", ["2", "B"])
def test_settle_refuses_a_chopper_setting_it_does_not_have(text, tmp_path, monkeypatch, capsys):
    signoff_variables(monkeypatch, dir=tmp_path, header="h", netlist=tmp_path / "cells.spice", chop=text)
    runs = fake_settle_runs(monkeypatch)
    assert settle.main([]) == 1
    assert runs == []
    assert "SIGNOFF_CHOP" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["wave_missing_column.txt", "wave_nan.txt", "wave_backwards.txt"])
def test_settle_command_fails_on_garbled_file(name, tmp_path):
    (good, _), _ = write_settle_pair(tmp_path)
    assert settle.main([str(CASES / name), str(good)]) != 0
    assert settle.main([str(good), str(CASES / name)]) != 0


# stage bench

NOMINAL = {4: 3.98, 8: 7.96}


def calibrated_stage(setting=4, gain=None, offset=0.5e-3, done_at=610.5e-6, supply_mean=12e-6, vin_switch=2.5e-6,
                     reset_offset=0.3e-3, edge_kick=0.0, bumps=None, input_step=None, stop=700e-6, hold=1,
                     first_state=None, state_offset=0.0, state_reset=0.0, chs_every=1):
    """Waveforms of a whole-stage run in a gain setting: calibration from en at 20 us, then settled amplifying phases.

    Period k samples vin = vcm + 0.4 V/setting when (k - 1) // hold is odd (hold 1: k odd) and vin = vcm
    otherwise, whether vin moves in phi1 (vin_switch 2.5 us) or in phi2 (7.5 us). The amplifying
    phases hold vcm + gain (vin - vcm) + setting * offset, and the reset phases vcm + reset_offset.
    edge_kick moves the output by that fraction of its distance from vcm from 20 ns
    before each clock's falling crossing, as a switch turning off would.

    first_state "A" or "B" chops the record: chs changes at the phi1 rise of every chs_every-th period
    from the first period after done, whose state is first_state, and the offsets of state A are
    offset + state_offset and reset_offset + state_reset, those of state B offset - state_offset
    and reset_offset - state_reset. With first_state None chs stays low.
    """
    gain = NOMINAL[setting] if gain is None else gain
    input_step = 0.4 / setting if input_step is None else input_step
    vcm = 0.3
    time = with_clock_corners(irregular_time(stop, 20e-9, seed=9), [0.1e-6, 4.9e-6, 5.1e-6, 9.9e-6], stop)
    time = np.union1d(time, [20e-6 - EDGE / 2, 20e-6 + EDGE / 2, done_at - EDGE / 2, done_at + EDGE / 2])
    kick_starts = [start + k * PERIOD for k in range(int(stop / PERIOD)) for start in (4.88e-6, 9.88e-6)]
    time = np.union1d(time, kick_starts)
    phase_in_period = time % PERIOD
    phi1 = clock(time, 0.1e-6, 4.9e-6)
    phi2 = clock(time, 5.1e-6, 9.9e-6)
    en = ramp(time, 20e-6)
    done = ramp(time, done_at)
    g8 = np.full_like(time, 1.2 if setting == 8 else 0.0)

    def level(period):
        high = ((period - 1) // hold) % 2 == 1 if hold > 1 else period % 2 == 1
        return np.where(high, vcm + input_step, vcm)

    shift = 1 if vin_switch > 5e-6 else 0
    vin = level(((time - vin_switch) // PERIOD).astype(int) + shift)
    sampled = level((time // PERIOD).astype(int))

    # chopper state of each period, from its phi1 rise (0.1 us into it), +1 in state A and -1 in B
    first = int(done_at // PERIOD)
    periods = ((time - 0.1e-6) // PERIOD).astype(int)
    if first_state is None:
        sign = np.ones_like(time)
        chs = np.zeros_like(time)
    else:
        flips = np.clip(periods - first, 0, None) // chs_every
        state_b = (flips % 2 == 1) != (first_state == "B")
        state_b &= periods >= first
        sign = np.where(state_b, -1.0, 1.0)
        chs = np.where(state_b, 1.2, 0.0)

    vcm_wave = np.full_like(time, vcm)
    # settled level through phi2 and a little past its end, reset level otherwise
    amplifying = (phase_in_period > 5.1e-6) & (phase_in_period < 9.95e-6)
    out = np.where(amplifying, vcm + gain * (sampled - vcm) + setting * (offset + sign * state_offset),
                   vcm + reset_offset + sign * state_reset)
    kicked = ((phase_in_period > 4.88e-6) & (phase_in_period < 5.0e-6)) | (phase_in_period > 9.88e-6)
    out = np.where(kicked, out + edge_kick * (out - vcm), out)
    supply = -(supply_mean + 6e-6 * np.sin(2 * math.pi * time / PERIOD))
    # extra current through the middle of whole periods, as (period index, amps)
    for period, extra in (bumps or []):
        inside = (time > period * PERIOD + 2e-6) & (time < period * PERIOD + 7e-6)
        supply = np.where(inside, supply - extra, supply)
    return time, out, phi1, phi2, vin, vcm_wave, done, en, supply, g8, chs


def figures_of(setting=4, **options):
    return stage.stage_figures(*calibrated_stage(setting, **options), setting)


@pytest.mark.parametrize("setting", [4, 8])
def test_stage_figures(setting):
    figures = figures_of(setting)
    assert figures["gain_setting"] == setting
    assert figures["done_us"] == pytest.approx(590.5, abs=1e-6)
    assert figures["gain"] == pytest.approx(NOMINAL[setting], rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(0.5, rel=1e-4)
    assert figures["supply_ua"] == pytest.approx(12.0, rel=1e-3)
    assert figures["supply_done_ua"] == pytest.approx(12.0, rel=1e-3)
    assert figures["reset_offset_mv"] == pytest.approx(0.3, rel=1e-4)
    assert figures["injection_mv"] == pytest.approx(0.5 - 1.25 * 0.3, rel=1e-4)


def test_stage_offset_is_divided_by_the_gain_of_the_setting():
    # an output offset of 4 mV is 1 mV at the input in gain 4 and 0.5 mV in gain 8
    assert figures_of(4, offset=1e-3)["offset_mv"] == pytest.approx(1.0, rel=1e-4)
    assert figures_of(8, offset=0.5e-3)["offset_mv"] == pytest.approx(0.5, rel=1e-4)


@pytest.mark.parametrize("setting", [4, 8])
def test_stage_tells_the_phases_apart_on_a_short_input_step(setting):
    # the input step a little short of 0.4 V over the gain, as the source resistance leaves it
    step = 0.98 * 0.4 / setting
    figures = figures_of(setting, input_step=step)
    assert figures["gain"] == pytest.approx(NOMINAL[setting], rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(0.5, rel=1e-4)


@pytest.mark.parametrize("setting", [4, 8])
def test_stage_without_a_phase_above_vcm_fails(setting):
    with pytest.raises(WaveformError, match="above"):
        figures_of(setting, input_step=0.4 * 0.45 / setting)


@pytest.mark.parametrize("setting", [4, 8])
def test_stage_reads_before_the_switches_move(setting):
    figures = figures_of(setting, edge_kick=0.01)
    assert figures["gain"] == pytest.approx(NOMINAL[setting], rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(0.5, rel=1e-4)
    assert figures["reset_offset_mv"] == pytest.approx(0.3, rel=1e-4)


@pytest.mark.parametrize("setting", [4, 8])
def test_stage_injection_sign(setting):
    figures = figures_of(setting, offset=-0.2e-3, reset_offset=0.1e-3)
    assert figures["injection_mv"] == pytest.approx(-0.2 - 0.125, rel=1e-4)
    figures = figures_of(setting, offset=0.1e-3, reset_offset=-0.2e-3)
    assert figures["injection_mv"] == pytest.approx(0.1 + 0.25, rel=1e-4)


@pytest.mark.parametrize("setting", [4, 8])
def test_stage_reads_the_sampled_input(setting):
    figures = figures_of(setting, vin_switch=7.5e-6)
    assert figures["gain"] == pytest.approx(NOMINAL[setting], rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(0.5, rel=1e-4)


@pytest.mark.parametrize("setting", [4, 8])
def test_stage_signs_follow_the_circuit(setting):
    figures = figures_of(setting, gain=-NOMINAL[setting], offset=-0.7e-3)
    assert figures["gain"] == pytest.approx(-NOMINAL[setting], rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(-0.7, rel=1e-4)


def test_stage_g8_must_match_the_setting():
    time, out, phi1, phi2, vin, vcm, done, en, supply, g8, chs = calibrated_stage(8)
    with pytest.raises(WaveformError, match="not of gain 4"):
        stage.stage_figures(time, out, phi1, phi2, vin, vcm, done, en, supply, g8, chs, 4)
    with pytest.raises(WaveformError, match="not of gain 8"):
        stage.stage_figures(time, out, phi1, phi2, vin, vcm, done, en, supply, 1.2 - g8, chs, 8)
    # g8 that drops for a moment
    dropped = np.where((time > 300e-6) & (time < 301e-6), 0.0, g8)
    with pytest.raises(WaveformError, match="low at 300"):
        stage.stage_figures(time, out, phi1, phi2, vin, vcm, done, en, supply, dropped, chs, 8)


@pytest.mark.parametrize("setting", [2, 6, 16])
def test_stage_refuses_a_gain_it_does_not_have(setting):
    with pytest.raises(GainError):
        stage.stage_figures(*calibrated_stage(4), setting)


def test_stage_supply_is_over_whole_periods():
    # a ripple at the clock frequency averages out only over whole periods
    time, out, phi1, phi2, vin, vcm, done, en, supply, _, _ = calibrated_stage(supply_mean=12e-6)
    assert stage.supply_current(time, supply, phi1, 610.5e-6) == pytest.approx(12e-6, rel=1e-3)
    assert mean_over(time, -supply, 620e-6, 675e-6) != pytest.approx(12e-6, rel=1e-2)


@pytest.mark.parametrize("bumps", [[(3, 20e-6), (30, 10e-6)], [(3, 10e-6), (30, 20e-6)]])
def test_stage_supply_is_the_largest_period_in_either_order(bumps):
    # 20 uA for half of one period adds 10 uA to that period's mean
    figures = figures_of(bumps=bumps)
    assert figures["supply_ua"] == pytest.approx(22.0, rel=1e-3)
    assert figures["supply_done_ua"] == pytest.approx(12.0, rel=1e-3)


def test_stage_supply_counts_from_enable_to_the_end():
    # en rises at 20 us: the period from 10 us is before enable, the one from 680 us after done
    figures = figures_of(bumps=[(1, 40e-6)])
    assert figures["supply_ua"] == pytest.approx(12.0, rel=1e-3)
    figures = figures_of(bumps=[(68, 8e-6)])
    assert figures["supply_ua"] == pytest.approx(16.0, rel=1e-3)
    assert figures["supply_done_ua"] > 12.0


@pytest.mark.parametrize("setting", [4, 8])
def test_stage_without_done_fails(setting):
    with pytest.raises(WaveformError, match="done"):
        figures_of(setting, done_at=800e-6)


@pytest.mark.parametrize("setting", [4, 8])
def test_stage_swapped_edges_fail(setting):
    time, out, phi1, phi2, vin, vcm, done, en, supply, g8, chs = calibrated_stage(setting)
    with pytest.raises(WaveformError, match="done"):
        stage.stage_figures(time, out, phi1, phi2, vin, vcm, 1.2 - done, en, supply, g8, chs, setting)
    with pytest.raises(WaveformError, match="en"):
        stage.stage_figures(time, out, phi1, phi2, vin, vcm, done, 1.2 - en, supply, g8, chs, setting)
    with pytest.raises(WaveformError, match="inverted"):
        stage.stage_figures(time, out, phi1, 1.2 - phi2, vin, vcm, done, en, supply, g8, chs, setting)
    keep = time < 697e-6
    waves = [wave[keep] for wave in (time, out, phi1, 1.2 - phi2, vin, vcm, done, en, supply, g8, chs)]
    with pytest.raises(WaveformError, match="inverted"):
        stage.stage_figures(*waves, setting)


def write_stage(path, setting=4, **options):
    time, *waves = calibrated_stage(setting, **options)
    write_waveform(path, time, dict(zip(stage.COLUMNS, waves)))


def printed_figures(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("setting", [4, 8])
def test_stage_command(setting, tmp_path, capsys, monkeypatch):
    signoff_variables(monkeypatch, gain=setting)
    write_stage(tmp_path / "stage.txt", setting)
    assert stage.main([str(tmp_path / "stage.txt")]) == 0
    printed = printed_figures(capsys)
    assert list(printed) == ["gain_setting", "chop_setting", "done_us", "gain", "offset_mv", "reset_offset_mv",
                             "injection_mv", "supply_ua", "supply_done_ua"]
    assert float(printed["gain_setting"]) == setting
    assert float(printed["chop_setting"]) == 0
    assert float(printed["gain"]) == pytest.approx(NOMINAL[setting], rel=1e-5)
    assert float(printed["offset_mv"]) == pytest.approx(0.5, rel=1e-4)


def test_stage_command_takes_gain_4_and_chop_0_when_none_is_named(tmp_path, capsys, monkeypatch):
    signoff_variables(monkeypatch)
    write_stage(tmp_path / "stage.txt", 4)
    assert stage.main([str(tmp_path / "stage.txt")]) == 0
    printed = printed_figures(capsys)
    assert (printed["gain_setting"], printed["chop_setting"]) == ("4", "0")


@pytest.mark.parametrize("text", ["6", "eight", ""])
def test_stage_command_refuses_another_gain(text, tmp_path, capsys, monkeypatch):
    signoff_variables(monkeypatch, gain=text)
    write_stage(tmp_path / "stage.txt", 4)
    assert stage.main([str(tmp_path / "stage.txt")]) != 0
    assert "SIGNOFF_GAIN" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["2", "on", ""])
def test_stage_command_refuses_another_chopper_setting(text, tmp_path, capsys, monkeypatch):
    signoff_variables(monkeypatch, chop=text)
    write_stage(tmp_path / "stage.txt", 4)
    assert stage.main([str(tmp_path / "stage.txt")]) != 0
    assert "SIGNOFF_CHOP" in capsys.readouterr().err


def test_stage_command_fails_on_a_record_of_the_other_gain(tmp_path, capsys, monkeypatch):
    signoff_variables(monkeypatch, gain=8)
    write_stage(tmp_path / "stage.txt", 4)
    assert stage.main([str(tmp_path / "stage.txt")]) != 0
    assert "not of gain 8" in capsys.readouterr().err


@pytest.mark.parametrize("column", ["i(vsupply)", "v(g8)", "v(chs)"])
def test_stage_command_fails_on_missing_column(column, tmp_path, capsys, monkeypatch):
    signoff_variables(monkeypatch)
    time, *waves = calibrated_stage()
    columns = dict(zip(stage.COLUMNS, waves))
    del columns[column]
    write_waveform(tmp_path / "stage.txt", time, columns)
    assert stage.main([str(tmp_path / "stage.txt")]) != 0
    assert f"no column '{column}'" in capsys.readouterr().err


def test_stage_command_fails_on_a_truncated_record(tmp_path, capsys, monkeypatch):
    signoff_variables(monkeypatch)
    time, *waves = calibrated_stage()
    keep = time < 600e-6
    write_waveform(tmp_path / "stage.txt", time[keep], {name: wave[keep] for name, wave in zip(stage.COLUMNS, waves)})
    assert stage.main([str(tmp_path / "stage.txt")]) != 0
    assert "done never rises" in capsys.readouterr().err


def garbled_stage(path, row, change):
    """A whole stage record with one of its data rows changed, written as ngspice writes it."""
    write_stage(path)
    lines = path.read_text().splitlines()
    lines[row] = change(lines[row])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("change, message", [
    (lambda line: " ".join(line.split()[:3] + ["nan"] + line.split()[4:]), "NaN or infinite"),
    (lambda line: " ".join(line.split()[:3] + ["inf"] + line.split()[4:]), "NaN or infinite"),
    (lambda line: " ".join(line.split()[:-1]), "10 values for 11 columns"),
    (lambda line: " ".join(line.split()[:3] + ["0.3.1"] + line.split()[4:]), "not a number"),
])
def test_stage_command_fails_on_a_garbled_row(change, message, tmp_path, capsys, monkeypatch):
    signoff_variables(monkeypatch)
    garbled_stage(tmp_path / "stage.txt", 5000, change)
    assert stage.main([str(tmp_path / "stage.txt")]) != 0
    assert f"stage.txt:5001: {message}" in capsys.readouterr().err


@pytest.mark.parametrize("text, message", [("", "empty waveform file"), (None, "no such waveform file")])
def test_stage_command_fails_on_an_empty_or_missing_file(text, message, tmp_path, capsys, monkeypatch):
    signoff_variables(monkeypatch)
    if text is not None:
        (tmp_path / "stage.txt").write_text(text)
    assert stage.main([str(tmp_path / "stage.txt")]) != 0
    assert message in capsys.readouterr().err


# chopped stage

CHOPPED = {"stop": 690e-6, "hold": 2, "state_offset": 0.8e-3, "state_reset": 0.6e-3}


def chopped_figures(setting=4, first_state="A", **options):
    return stage.stage_figures(*calibrated_stage(setting, first_state=first_state, **(CHOPPED | options)), setting, 1)


@pytest.mark.parametrize("first_state", ["A", "B"])
@pytest.mark.parametrize("setting", [4, 8])
def test_chopped_stage_takes_the_means_of_its_pairs(setting, first_state):
    # offsets 0.5 +/- 0.8 mV at the input and reset levels 0.3 +/- 0.6 mV, in states A and B
    figures = chopped_figures(setting, first_state)
    assert (figures["gain_setting"], figures["chop_setting"]) == (setting, 1)
    assert figures["gain"] == pytest.approx(NOMINAL[setting], rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(0.5, rel=1e-4)
    assert figures["offset_a_mv"] == pytest.approx(1.3, rel=1e-4)
    assert figures["offset_b_mv"] == pytest.approx(-0.3, rel=1e-4)
    assert figures["reset_offset_mv"] == pytest.approx(0.3, rel=1e-4)
    # each sample's injection: 1.3 - 1.25 x 0.9 in A, -0.3 - 1.25 x (-0.3) in B
    assert figures["injection_mv"] == pytest.approx(0.5 * (0.175 + 0.075), rel=1e-4)
    assert figures["offset_less_injection_mv"] == pytest.approx(1.25 * 0.3, rel=1e-4)
    assert figures["done_us"] == pytest.approx(590.5, abs=1e-6)
    assert figures["supply_ua"] == pytest.approx(12.0, rel=1e-3)


@pytest.mark.parametrize("first_state", ["A", "B"])
def test_chopped_stage_cancels_only_what_changes_sign(first_state):
    # an offset that alternates with the state leaves no trace in the means; one that does not stays
    figures = chopped_figures(4, first_state, offset=-0.2e-3, state_offset=2e-3, reset_offset=0.1e-3, state_reset=1e-3)
    assert figures["offset_mv"] == pytest.approx(-0.2, rel=1e-4)
    assert figures["offset_a_mv"] == pytest.approx(1.8, rel=1e-4)
    assert figures["offset_b_mv"] == pytest.approx(-2.2, rel=1e-4)
    assert figures["gain"] == pytest.approx(NOMINAL[4], rel=1e-6)
    assert figures["offset_less_injection_mv"] == pytest.approx(0.125, rel=1e-4)


def test_chopped_stage_with_an_odd_count_of_samples_fails():
    # to 700 us the record holds nine amplified samples after done
    with pytest.raises(WaveformError, match="9 amplified samples after done, an odd count"):
        chopped_figures(stop=700e-6)


@pytest.mark.parametrize("first_state", ["A", "B"])
def test_chopped_stage_with_a_pair_in_one_state_fails(first_state):
    with pytest.raises(WaveformError, match=f"both in state {first_state}"):
        chopped_figures(4, first_state, chs_every=2)


def test_chopped_stage_with_a_pair_across_two_levels_fails():
    # the input changes every period, so each pair holds one sample at vcm and one above
    with pytest.raises(WaveformError, match="not one level"):
        chopped_figures(hold=1)


def test_chopped_stage_needs_a_chs_that_toggles_after_done():
    waves = calibrated_stage(4, first_state=None, **CHOPPED)
    with pytest.raises(WaveformError, match="chs does not toggle after done"):
        stage.stage_figures(*waves, 4, 1)
    # chs that toggles before done only
    time = waves[0]
    early = np.where((time > 300e-6) & (time < 310e-6), 1.2, 0.0)
    with pytest.raises(WaveformError, match="chs does not toggle after done"):
        stage.stage_figures(*waves[:-1], early, 4, 1)


def test_chs_that_moves_with_chop_0_fails():
    with pytest.raises(WaveformError, match="not of chop 0"):
        stage.stage_figures(*calibrated_stage(4, first_state="A", **CHOPPED), 4, 0)


@pytest.mark.parametrize("setting", [4, 8])
def test_chop_0_figures_are_those_of_the_last_samples(setting):
    # without chopping the record of today's bench, five samples after done, gives today's figures
    figures = stage.stage_figures(*calibrated_stage(setting, stop=660e-6), setting, 0)
    assert "offset_less_injection_mv" not in figures
    assert figures["gain"] == pytest.approx(NOMINAL[setting], rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(0.5, rel=1e-4)
    assert figures["injection_mv"] == pytest.approx(0.5 - 1.25 * 0.3, rel=1e-4)


@pytest.mark.parametrize("setting", [2, 6])
def test_chopped_stage_refuses_a_gain_it_does_not_have(setting):
    with pytest.raises(GainError):
        stage.stage_figures(*calibrated_stage(4, first_state="A", **CHOPPED), setting, 1)


@pytest.mark.parametrize("chopper", [2, -1])
def test_stage_refuses_a_chopper_setting_it_does_not_have(chopper):
    with pytest.raises(ChopError):
        stage.stage_figures(*calibrated_stage(4), 4, chopper)


@pytest.mark.parametrize("first_state", ["A", "B"])
def test_chopped_stage_command(first_state, tmp_path, capsys, monkeypatch):
    signoff_variables(monkeypatch, gain="8", chop="1.0")
    write_stage(tmp_path / "stage.txt", 8, first_state=first_state, **CHOPPED)
    assert stage.main([str(tmp_path / "stage.txt")]) == 0
    printed = printed_figures(capsys)
    assert list(printed) == ["gain_setting", "chop_setting", "done_us", "gain", "offset_mv", "offset_a_mv", "offset_b_mv",
                             "reset_offset_mv", "injection_mv", "offset_less_injection_mv", "supply_ua", "supply_done_ua"]
    assert (printed["gain_setting"], printed["chop_setting"]) == ("8", "1")
    assert float(printed["gain"]) == pytest.approx(NOMINAL[8], rel=1e-5)
    assert float(printed["offset_mv"]) == pytest.approx(0.5, rel=1e-4)


def test_chopped_stage_command_fails_on_an_unchopped_record(tmp_path, capsys, monkeypatch):
    signoff_variables(monkeypatch, chop="1")
    write_stage(tmp_path / "stage.txt", 4, **CHOPPED)
    assert stage.main([str(tmp_path / "stage.txt")]) != 0
    assert "not of chop 1" in capsys.readouterr().err


def test_settle_ignores_the_switching_glitch_at_the_end():
    # a 2 mV kick in the last 20 ns of each phase, as the network's switches turn off
    time, out, _, phi2, vin, analytic = clocked_stage([0.6, 0.6, 0.6, 0.6])
    glitch = ((time % PERIOD) > 9.9e-6 - 20e-9) & ((time % PERIOD) < 9.9e-6)
    kicked = np.where(glitch, out + 2e-3, out)
    clean = settle.settle_figures(time, out, phi2, vin)
    figures = settle.settle_figures(time, kicked, phi2, vin)
    assert figures["settle_us"] == pytest.approx(clean["settle_us"], rel=1e-3)
    assert figures["settle_us"] == pytest.approx(expected_settling(analytic, 0, 1e-3) * 1e6, rel=5e-3)
