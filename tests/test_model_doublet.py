"""The loop model's doublet: its step by partial fractions, and the fit that finds it."""

import math

import numpy as np
import pytest

from baytrim import model

FREQUENCY = np.logspace(0, 9, 181)


def test_step_error_of_a_loop_with_a_pole_and_zero_pair():
    # T = (1 + s/4) / ((1 + s)(1 + s/2)): the closed loop is (0.5 s + 2) / (s^2 + 3.5 s + 4),
    # whose step error is -exp(-1.75 t) (cos wd t + (1.75 - 1)/wd sin wd t), wd^2 = 4 - 1.75^2.
    loop = model.Loop(1.0, 1.0, math.inf, math.inf, doublet_pole=2.0, doublet_zero=4.0)
    time = np.array([0.0, 0.5, 1.0, 2.0, 3.5, 6.0])
    damped = math.sqrt(4 - 1.75 ** 2)
    known = -np.exp(-1.75 * time) * (np.cos(damped * time) + 0.75 / damped * np.sin(damped * time))
    assert model.step_error(loop, time) == pytest.approx(known, abs=1e-12)


def test_a_cancelled_doublet_changes_nothing():
    plain = model.Loop(800.0, 2 * math.pi * 700, 2 * math.pi * 4e6, 2 * math.pi * 30e6)
    cancelled = model.Loop(800.0, 2 * math.pi * 700, 2 * math.pi * 4e6, 2 * math.pi * 30e6,
                           2 * math.pi * 1e6, 2 * math.pi * 1e6)
    time = np.linspace(0, 3e-6, 31)
    assert model.step_error(cancelled, time) == pytest.approx(model.step_error(plain, time), abs=1e-9)


def test_fit_finds_the_doublet_and_its_settling():
    known = model.Loop(1000.0, 2 * math.pi * 650, 2 * math.pi * 4.5e6, 2 * math.pi * 40e6,
                       2 * math.pi * 1.0e6, 2 * math.pi * 1.07e6)
    fitted, error = model.fit_loop(FREQUENCY, known(2j * np.pi * FREQUENCY), 5 * 0.65e6)
    assert error < 1e-3
    assert fitted.doublet_pole == pytest.approx(known.doublet_pole, rel=0.03)
    assert fitted.doublet_zero == pytest.approx(known.doublet_zero, rel=0.03)
    for band in (1e-2, 1e-3):
        assert model.linear_settling(fitted, band) == pytest.approx(model.linear_settling(known, band), rel=0.01)


def test_fit_of_a_loop_without_a_doublet_settles_as_the_loop():
    known = model.Loop(1000.0, 2 * math.pi * 650, 2 * math.pi * 4.5e6, 2 * math.pi * 40e6)
    fitted, error = model.fit_loop(FREQUENCY, known(2j * np.pi * FREQUENCY), 5 * 0.65e6)
    assert error < 1e-3
    if math.isfinite(fitted.doublet_pole):
        assert fitted.doublet_zero / fitted.doublet_pole == pytest.approx(1, abs=0.01)
    for band in (1e-2, 1e-3):
        assert model.linear_settling(fitted, band) == pytest.approx(model.linear_settling(known, band), rel=0.01)


def test_the_doublet_moves_the_settling_time():
    # the same loop with and without the doublet must differ by more than the fit's tolerance
    plain = model.Loop(1000.0, 2 * math.pi * 650, 2 * math.pi * 4.5e6, 2 * math.pi * 40e6)
    paired = model.Loop(1000.0, 2 * math.pi * 650, 2 * math.pi * 4.5e6, 2 * math.pi * 40e6,
                        2 * math.pi * 1.0e6, 2 * math.pi * 1.07e6)
    assert abs(model.linear_settling(paired, 1e-3) / model.linear_settling(plain, 1e-3) - 1) > 0.03
