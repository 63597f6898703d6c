"""Tests of the loop-gain figures on loops with known answers."""

import math

import numpy as np
import pytest

from baytrim import loop
from baytrim.measure import WaveformError

FREQUENCY = np.logspace(0, 9, 181)
S = 2j * math.pi * FREQUENCY


def two_pole(k, pole, zero=math.inf):
    """K (1 + s/z) / (s (1 + s/p)), with K and p in rad/s."""
    return k * (1 + S / zero) / (S * (1 + S / pole))


def expected_damping(k, pole, zero=math.inf):
    return (1 + k / zero) / (2 * math.sqrt(k / pole))


# double injection

@pytest.mark.parametrize("ratio", [0.01, 1.0, 100.0])
def test_middlebrook_recovers_the_loop_for_any_impedance_ratio(ratio):
    # forward gain G with the return side's impedance ratio-times the amplifier side's
    forward = 2000 / (1 + S / 50.0) * np.exp(-S / 2e8)
    tv = forward + ratio
    ti = (1 + forward) / ratio
    assert loop.middlebrook(tv, ti) == pytest.approx(forward / (1 + ratio), rel=1e-9)
    # the voltage ratio alone reads the method when the ratio is not small
    if ratio >= 1:
        assert np.max(np.abs(tv / (forward / (1 + ratio)) - 1)) > 1


# crossover and phase margin

def test_phase_margin_of_a_two_pole_loop():
    k, pole = 2 * math.pi * 1e6, 2 * math.pi * 2e6
    fc, margin = loop.phase_margin(FREQUENCY, two_pole(k, pole))
    # |T| = 1 where w sqrt(1 + (w/p)^2) = K
    wc = math.sqrt((math.sqrt(pole ** 4 + 4 * pole ** 2 * k ** 2) - pole ** 2) / 2)
    assert fc == pytest.approx(wc / (2 * math.pi), rel=2e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(wc / pole)), abs=0.1)


def test_phase_margin_falls_with_the_second_pole():
    k = 2 * math.pi * 1e6
    near = loop.phase_margin(FREQUENCY, two_pole(k, 2 * math.pi * 1e6))[1]
    far = loop.phase_margin(FREQUENCY, two_pole(k, 2 * math.pi * 4e6))[1]
    assert 45 < near < far < 90


def test_no_crossover_fails():
    with pytest.raises(WaveformError, match="never falls"):
        loop.phase_margin(FREQUENCY, np.full(FREQUENCY.size, 0.5 + 0j))


# damping

@pytest.mark.parametrize("zeta", [0.5, 0.9, 1.0, 2.0, 4.0])
def test_damping_of_a_two_pole_loop(zeta):
    pole = 2 * math.pi * 3e6
    k = pole / (4 * zeta * zeta)
    # 20 points a decade, as the bench's ac runs, leave interpolation errors under 1%
    assert loop.damping(FREQUENCY, two_pole(k, pole)) == pytest.approx(zeta, rel=1e-2)


def test_damping_with_a_left_half_plane_zero():
    # the zero lifts the phase past -90 degrees at crossover, where a margin-only formula has
    # no answer; the closed loop still reaches -90 degrees, and the zero raises the figure
    k, pole, zero = 2 * math.pi * 0.6e6, 2 * math.pi * 2e6, 2 * math.pi * 1.5e6
    far = 1 / (1 + S / (2 * math.pi * 50e6))
    response = two_pole(k, pole, zero) * far
    assert loop.phase_margin(FREQUENCY, response)[1] > 90
    with_zero = loop.damping(FREQUENCY, response)
    without = loop.damping(FREQUENCY, two_pole(k, pole))
    assert without == pytest.approx(expected_damping(k, pole), rel=1e-2)
    assert with_zero > 1.2 * without


def test_damping_moves_with_the_compensation():
    # a larger Miller capacitor lowers K and raises the damping
    pole = 2 * math.pi * 3e6
    values = [loop.damping(FREQUENCY, two_pole(2 * math.pi * f, pole)) for f in (1.2e6, 0.8e6, 0.5e6)]
    assert values[0] < values[1] < values[2]


def test_damping_fails_on_a_first_order_loop():
    with pytest.raises(WaveformError, match="-90"):
        loop.damping(FREQUENCY, 2 * math.pi * 1e6 / S)


# figures and the command

DOMINANT = 2 * math.pi * 200.0
SECOND = 2 * math.pi * 0.5e6


def gain_and_loops(a0=3000.0, beta=0.2):
    """Open-loop gain -A0/((1 + s/a)(1 + s/b)), the amplifying loop beta times it, the reset loop the whole of it."""
    gain = -a0 / (1 + S / DOMINANT) / (1 + S / SECOND)
    return gain, -beta * gain, -gain


def two_pole_answers(k, a=DOMINANT, b=SECOND):
    """Crossover (Hz), phase margin and damping figure of K/((1 + s/a)(1 + s/b)) in closed form.

    |T| = 1 where (1 + w^2/a^2)(1 + w^2/b^2) = K^2, a quadratic in w^2. The closed loop's
    denominator s^2/(ab) + s(1/a + 1/b) + 1 + K puts -90 degrees at wn^2 = ab(1 + K), where
    |H| = K/(wn (1/a + 1/b)).
    """
    first = 1 / a ** 2 + 1 / b ** 2
    square = (-first + math.sqrt(first ** 2 + 4 * (k * k - 1) / (a * b) ** 2)) * (a * b) ** 2 / 2
    crossing = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(crossing / a) + math.atan(crossing / b))
    natural = math.sqrt(a * b * (1 + k))
    return crossing / (2 * math.pi), margin, natural * (1 / a + 1 / b) / (2 * k)


def test_gain_error_from_a0_and_beta():
    gain, amplify, reset = gain_and_loops(a0=3000.0, beta=0.2)
    figures = loop.loop_figures(FREQUENCY, amplify, reset, gain)
    assert figures["beta"] == pytest.approx(0.2, rel=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(100 / (1 + 600), rel=1e-4)
    assert figures["cross_reset_mhz"] > figures["cross_amplify_mhz"]


@pytest.mark.parametrize("given", [1000.0, 9000.0])
def test_gain_error_takes_a_given_a0(given):
    # the ac bench passes the least gain over the output range, above or below the copy's own
    gain, amplify, reset = gain_and_loops(a0=3000.0, beta=0.2)
    figures = loop.loop_figures(FREQUENCY, amplify, reset, gain, given)
    assert figures["gain_error_pct"] == pytest.approx(100 / (1 + 0.2 * given), rel=1e-4)


def write_loops(path, frequency, columns):
    header = "frequency " + " ".join(loop.COLUMNS)
    rows = np.column_stack([frequency] + [part for value in columns for part in (value.real, value.imag)])
    np.savetxt(path, rows, fmt="%.12e", header=header, comments="")


def injection_ratios(forward, ratio):
    return forward + ratio, (1 + forward) / ratio


def test_loop_command(tmp_path, capsys):
    gain, amplify, reset = gain_and_loops(a0=3000.0, beta=0.2)
    # the return side is ten times the op-amp input's impedance in both loops
    columns = [*injection_ratios(amplify * 11, 10.0), *injection_ratios(reset * 11, 10.0), gain]
    write_loops(tmp_path / "loops.txt", FREQUENCY, columns)
    assert loop.main([str(tmp_path / "loops.txt")]) == 0
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert set(printed) == {"cross_amplify_mhz", "pm_amplify_deg", "cross_reset_mhz", "pm_reset_deg", "damping", "beta",
                            "gain_error_pct"}

    # amplifying loop K = 600, about 76 degrees; reset loop K = 3000, about 48 degrees
    crossing, margin, damping = two_pole_answers(600.0)
    assert printed["cross_amplify_mhz"] == pytest.approx(crossing / 1e6, rel=2e-3)
    assert printed["pm_amplify_deg"] == pytest.approx(margin, abs=0.1)
    assert 75 < margin < 78
    assert printed["damping"] == pytest.approx(damping, rel=1e-2)
    crossing, margin, _ = two_pole_answers(3000.0)
    assert printed["cross_reset_mhz"] == pytest.approx(crossing / 1e6, rel=2e-3)
    assert printed["pm_reset_deg"] == pytest.approx(margin, abs=0.1)
    assert 47 < margin < 50
    assert printed["beta"] == pytest.approx(0.2, rel=1e-6)
    assert printed["gain_error_pct"] == pytest.approx(100 / 601, rel=1e-4)


def test_loop_command_fails_on_missing_or_garbled_files(tmp_path, capsys):
    assert loop.main([str(tmp_path / "loops.txt")]) != 0
    gain, amplify, reset = gain_and_loops()
    columns = [*injection_ratios(amplify, 1.0), *injection_ratios(reset, 1.0), gain]
    write_loops(tmp_path / "short.txt", FREQUENCY[:2], [value[:2] for value in columns])
    assert loop.main([str(tmp_path / "short.txt")]) != 0
    text = (tmp_path / "short.txt").read_text().replace("frequency", "time", 1)
    (tmp_path / "time.txt").write_text(text)
    assert loop.main([str(tmp_path / "time.txt")]) != 0
    write_loops(tmp_path / "cut.txt", FREQUENCY[:60], [value[:60] for value in columns])
    assert loop.main([str(tmp_path / "cut.txt")]) != 0
    assert "loop:" in capsys.readouterr().err


def test_phase_past_minus_180_before_crossover_gives_a_negative_margin():
    # three poles at 1 MHz under a gain of 100: the phase passes -180 degrees near 1.7 MHz,
    # well before |T| falls through 1, where np.angle alone wraps to a positive phase
    gain = 100 / (1 + S / (2 * math.pi * 1e6)) ** 3
    fc, margin = loop.phase_margin(FREQUENCY, gain)
    wc = 2 * math.pi * 1e6 * math.sqrt(100 ** (2 / 3) - 1)
    assert fc == pytest.approx(wc / (2 * math.pi), rel=2e-3)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(wc / (2 * math.pi * 1e6))), abs=0.2)
    assert margin < 0


def test_positive_feedback_at_low_frequency_fails():
    with pytest.raises(WaveformError, match="not a negative-feedback loop"):
        loop.phase_margin(FREQUENCY, -1000 / (1 + S / (2 * math.pi * 1e3)))
