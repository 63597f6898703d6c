import math

import numpy as np
import pytest

from baytrim import model

# A loop whose second pole is far above its crossover behaves as one pole.
P1 = 2 * math.pi * 1e3
T0 = 1000.0
FAR = 1e6 * P1


def one_pole():
    return model.Loop(T0, P1, FAR)


def closed_time_constant():
    return 1 / (P1 * (1 + T0))


# settling

def test_one_pole_settles_in_ln100_time_constants():
    settle = model.linear_settling(one_pole(), 1e-2)
    assert settle == pytest.approx(math.log(100) * closed_time_constant(), rel=2e-3)


def test_one_pole_settles_to_a_tenth_percent_in_ln1000_time_constants():
    settle = model.linear_settling(one_pole(), 1e-3)
    assert settle == pytest.approx(math.log(1000) * closed_time_constant(), rel=2e-3)


def test_step_starts_a_whole_step_below_its_final_value():
    error = model.step_error(one_pole(), np.array([0.0, 1.0]))
    assert error[0] == pytest.approx(-1, abs=1e-6)
    assert error[1] == pytest.approx(0, abs=1e-9)


def test_slewing_adds_the_slewed_part_of_the_step():
    tau = closed_time_constant()
    step, band = 0.4, 1e-2
    slew = 0.1 * step / tau
    left = slew * tau
    expected = (step - left) / slew + tau * math.log(left / (band * step))
    assert model.settling_time(one_pole(), step, slew, band) == pytest.approx(expected, rel=5e-3)


def test_no_slewing_when_the_slew_rate_is_ample():
    # the step's fastest rate is 0.4/tau, a tenth of the slew rate, so it settles as one pole, tau ln(100)
    tau = closed_time_constant()
    assert model.settling_time(one_pole(), 0.4, 10 / tau, 1e-2) == pytest.approx(tau * math.log(100), rel=2e-3)


def test_slew_rate_takes_the_smaller_limit():
    assert model.slew_rate(3e-6, 5e-6, 1e-12, 1e-12) == pytest.approx(2.5e6)
    assert model.slew_rate(1e-6, 5e-6, 1e-12, 1e-12) == pytest.approx(1e6)


def test_right_half_plane_closed_loop_fails():
    with pytest.raises(model.ModelError, match="left half plane"):
        model.step_error(model.Loop(-10.0, P1, FAR), np.linspace(0, 1e-3, 10))


def test_fit_recovers_a_known_loop():
    known = model.Loop(800.0, 2 * math.pi * 700, 2 * math.pi * 4e6, 2 * math.pi * 30e6)
    frequency = np.logspace(0, 8, 161)
    fitted, error = model.fit_loop(frequency, known(2j * np.pi * frequency), 5 * 0.56e6)
    assert error < 1e-3
    assert fitted.t0 == pytest.approx(known.t0, rel=1e-2)
    assert fitted.p1 == pytest.approx(known.p1, rel=1e-2)
    assert fitted.p2 == pytest.approx(known.p2, rel=2e-2)


def test_fit_rejects_a_garbled_loop():
    frequency = np.logspace(0, 8, 161)
    loop = one_pole()(2j * np.pi * frequency)
    loop[40] = np.nan
    with pytest.raises(model.ModelError, match="not finite"):
        model.fit_loop(frequency, loop, 1e7)


def test_fit_needs_enough_points():
    with pytest.raises(model.ModelError, match="at least 8"):
        model.fit_loop(np.array([1e3, 1e4, 1e5]), np.array([100, 10, 1], complex), 1e6)


# gain error

def test_gain_error_of_a_known_loop():
    assert model.gain_error(1000, 0.25) == pytest.approx(1 / 251)


# search

def test_decision_level_of_a_known_wait():
    # wait pole = ln 2, so the output has moved half of A0 v
    assert model.decision_level(1000, math.log(2), 1.0, 0.3) == pytest.approx(0.3 / 500)


def ideal_dac(untrimmed, lsb):
    samples = len(untrimmed)
    step = -lsb * np.tile(2.0 ** np.arange(model.BITS), (samples, 1))
    return model.TrimSamples(np.asarray(untrimmed, float), step)


def test_offset_moves_down_one_lsb_a_code():
    trim = ideal_dac([5e-3], 0.4e-3)
    assert trim.offset(np.array([33]))[0] == pytest.approx(5e-3 - 0.4e-3)
    assert trim.offset(np.array([0]))[0] == pytest.approx(5e-3 + 32 * 0.4e-3)


def test_rounding_search_leaves_at_most_half_an_lsb():
    lsb, level = 0.4e-3, 0.2e-3
    untrimmed = np.linspace(-10e-3, 10e-3, 4001)
    trim = ideal_dac(untrimmed, lsb)
    code = model.search(trim.offset, level + lsb / 2, level, untrimmed.size)
    residual = trim.offset(code)
    assert np.max(np.abs(residual)) <= lsb / 2 + 1e-12
    assert np.max(np.abs(residual)) > 0.45 * lsb


def test_search_without_rounding_truncates():
    lsb, level = 0.4e-3, 0.0
    untrimmed = np.linspace(-10e-3, 10e-3, 4001)
    trim = ideal_dac(untrimmed, lsb)
    residual = trim.offset(model.search(trim.offset, 0.0, level, untrimmed.size))
    assert np.all(residual > 0) and np.all(residual <= lsb + 1e-12)
    assert np.max(residual) > 0.9 * lsb


def test_search_saturates_beyond_the_range():
    lsb = 0.4e-3
    trim = ideal_dac([40e-3, -40e-3], lsb)
    code = model.search(trim.offset, lsb / 2, 0.0, 2)
    assert list(code) == [63, 0]


# mismatch

def test_pelgrom_sigma_falls_with_the_root_of_the_area():
    pelgrom = model.Pelgrom(4e-3, 0.01)
    assert pelgrom.sigmas(4.0) == pytest.approx((2e-3, 0.005))


def test_kit_coefficients_are_read_by_model(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.004\n.param sg13g2_lv_nmos_factuo_mm = 0.01\n"
                    ".param sg13g2_lv_pmos_delvto_mm = 0.002\n.param sg13g2_lv_pmos_factuo_mm = 0.005\n")
    found = model.kit_pelgrom(path)
    assert found["sg13_lv_nmos"] == model.Pelgrom(0.004, 0.01)
    assert found["sg13_lv_pmos"] == model.Pelgrom(0.002, 0.005)


def test_missing_kit_coefficient_fails(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.004\n")
    with pytest.raises(model.ModelError, match="factuo"):
        model.kit_pelgrom(path)


def test_garbled_kit_coefficient_fails(tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(".param sg13g2_lv_nmos_delvto_mm = abc\n.param sg13g2_lv_nmos_factuo_mm = 0.01\n"
                    ".param sg13g2_lv_pmos_delvto_mm = 0.002\n.param sg13g2_lv_pmos_factuo_mm = 0.005\n")
    with pytest.raises(model.ModelError, match="not a number"):
        model.kit_pelgrom(path)


def test_current_error_has_the_drawn_spread():
    random = np.random.default_rng(1)
    error = model.current_error(random, 10e-6, 1e-6, 4.0, model.Pelgrom(4e-3, 0.0), 20000)
    assert np.std(error) == pytest.approx(10e-6 * 2e-3, rel=0.03)


def test_stack_weights_split_by_conductance():
    assert model.stack_weights(1.0, 3.0, 1.0) == pytest.approx((0.25, 0.75))
    assert model.stack_weights(1.0, 1.0, 3.0) == pytest.approx((0.75, 0.25))


def test_missing_parameter_fails():
    with pytest.raises(model.ModelError):
        model.positive("open-loop gain", None)
    with pytest.raises(model.ModelError):
        model.positive("open-loop gain", "nan")
    with pytest.raises(model.ModelError):
        model.positive("open-loop gain", -3)


# noise

def noise_of(density, frequency=np.logspace(3, 7, 81)):
    return model.sampled_noise(27, 1.6e-12, 0.4e-12, 1e-12, 4, 0.2, frequency,
                               np.full(frequency.size, density), one_pole())


def test_sampling_noise_is_kt_over_c():
    kt = model.BOLTZMANN * 300.15
    terms = noise_of(0.0)
    assert terms["sampling"] == pytest.approx(kt / 1.6e-12)
    assert terms["next_stage"] == pytest.approx(kt / 1e-12 / 16)
    assert terms["amplifier"] == 0


def test_amplifier_noise_follows_the_closed_loop_bandwidth():
    # one pole: noise bandwidth pi/2 times the closed-loop bandwidth, times (1/beta)^2 / gain^2
    density = 50e-9
    bandwidth = P1 * (1 + T0) / (2 * math.pi)
    expected = density ** 2 * math.pi / 2 * bandwidth / 0.2 ** 2 / 16
    assert noise_of(density, np.logspace(0, 9, 2001))["amplifier"] == pytest.approx(expected, rel=0.02)


def test_garbled_noise_density_fails():
    frequency = np.logspace(3, 7, 81)
    density = np.full(frequency.size, 50e-9)
    density[3] = -1
    with pytest.raises(model.ModelError):
        model.sampled_noise(27, 1.6e-12, 0.4e-12, 1e-12, 4, 0.2, frequency, density, one_pole())


def test_spread_figures_pick_the_largest_magnitude_in_either_order():
    assert model.figures_of_spread([0.1, -0.9, 0.5], 0.8)["worst"] == pytest.approx(0.9)
    assert model.figures_of_spread([-0.1, 0.9, -0.5], 0.8)["worst"] == pytest.approx(0.9)
    assert model.figures_of_spread([-0.1, 0.9, -0.5], 0.8)["yield_pct"] == pytest.approx(200 / 3)


# gain settings of the network

UNIT = 0.2e-12


def network_of_units(sampling=16, feedback_a=2, feedback_b=2):
    return model.Network(sampling * UNIT, feedback_a * UNIT, feedback_b * UNIT)


def test_feedback_follows_the_gain():
    network = network_of_units()
    assert network.feedback(4) == pytest.approx((0.8e-12, 0.0))
    assert network.feedback(8) == pytest.approx((0.4e-12, 0.4e-12))


def test_noise_gain_and_offset_factor_of_the_planned_units():
    network = network_of_units()
    assert network.noise_gain(4) == pytest.approx(5)
    assert network.noise_gain(8) == pytest.approx(10)
    assert network.offset_factor(4) == pytest.approx(1.25)
    assert network.offset_factor(8) == pytest.approx(1.25)


def test_offset_factor_tells_the_feedback_halves_apart():
    # Cs 3 pF, Cfa 0.5 pF, Cfb 0.3 pF: 1 + 3/0.8 in gain 4, 1 + 3.3/0.5 in gain 8
    network = model.Network(3e-12, 0.5e-12, 0.3e-12)
    assert network.noise_gain(4) == pytest.approx(4.75)
    assert network.noise_gain(8) == pytest.approx(7.6)
    assert network.offset_factor(8) == pytest.approx(0.95)
    swapped = model.Network(3e-12, 0.3e-12, 0.5e-12)
    assert swapped.noise_gain(8) == pytest.approx(1 + 3.5 / 0.3)
    assert swapped.noise_gain(4) == pytest.approx(4.75)


@pytest.mark.parametrize("setting", [0, 2, 6, 16])
def test_a_gain_the_network_does_not_have_fails(setting):
    with pytest.raises(model.ModelError, match="gains 4 and 8"):
        network_of_units().feedback(setting)


def test_gain_error_of_gain_8_loop():
    # the same A0 with half the beta doubles the error, nearly
    assert model.gain_error(1000, 0.1) == pytest.approx(1 / 101)
    assert model.gain_error(1000, 0.1) / model.gain_error(1000, 0.2) == pytest.approx(201 / 101)


def test_noise_of_gain_8_refers_its_terms_through_8():
    kt = model.BOLTZMANN * 300.15
    terms = model.sampled_noise(27, 3.2e-12, 0.8e-12, 1e-12, 8, 0.1, np.logspace(3, 7, 81), np.zeros(81), one_pole())
    assert terms["sampling"] == pytest.approx(kt / 3.2e-12)
    assert terms["reset"] == pytest.approx(kt / 4e-12 / 0.8 ** 2)
    assert terms["next_stage"] == pytest.approx(kt / 1e-12 / 64)
    density = 50e-9
    bandwidth = P1 * (1 + T0) / (2 * math.pi)
    frequency = np.logspace(0, 9, 2001)
    amplifier = model.sampled_noise(27, 3.2e-12, 0.8e-12, 1e-12, 8, 0.1, frequency, np.full(frequency.size, density),
                                    one_pole())["amplifier"]
    assert amplifier == pytest.approx(density ** 2 * math.pi / 2 * bandwidth / 0.1 ** 2 / 64, rel=0.02)


def test_second_pole_far_above_the_band_is_left_out():
    # round loops of the two kinds that a fit up to 3 MHz returns: one whose second pole
    # and zero ran away far above the band, and one whose second pole lies in it
    top = 2 * math.pi * 3e6
    runaway = model.Loop(1200, 2 * math.pi * 500, 2 * math.pi * 2e15, 2 * math.pi * 100e6)
    kept = model.Loop(1000, 2 * math.pi * 600, 2 * math.pi * 3.5e6, 2 * math.pi * 20e6)
    assert model.in_band(runaway, top) == model.Loop(runaway.t0, runaway.p1, math.inf)
    assert model.in_band(kept, top) == kept
    # the runaway pair's feedthrough makes the step look slew-limited at 0.26 us; without it the
    # 1% settling is that of one closed-loop pole, tau ln(100) = 1.22 us
    tau = 1 / (runaway.p1 * (1 + runaway.t0))
    assert tau * math.log(100) == pytest.approx(1.2205e-6, rel=1e-4)
    assert model.settling_time(runaway, 0.4, 1.5e6, 1e-2) < 0.3e-6
    assert model.linear_settling(model.in_band(runaway, top), 1e-2) == pytest.approx(tau * math.log(100), rel=1e-3)
    assert model.settling_time(model.in_band(runaway, top), 0.4, 1.5e6, 1e-2) > 1e-6
