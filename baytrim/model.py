"""Model of the stage's errors and noise: settling, finite-gain error, residual offset and sampled noise."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
BITS = 6
MID_CODE = 1 << (BITS - 1)


class ModelError(ValueError):
    """A parameter that is missing, not a number, or outside what the model can use."""


def positive(name, value):
    """value as a float, or ModelError if it is missing, not finite or not above zero."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise ModelError(f"{name} is {number!r}, not a positive number")
    return number


# Loop gain

@dataclass(frozen=True)
class Loop:
    """T(s) = t0 (1 + s/zero) / ((1 + s/p1) (1 + s/p2)) (1 + s/doublet_zero) / (1 + s/doublet_pole).

    Poles and zeros are in rad/s. A negative zero lies in the right half plane, and inf means
    none. The doublet is the pole and zero of the bias line vbp near the crossover: the output
    swing reaches vbp through the second-stage source's gate-drain capacitance, and vbp answers
    with the bias block's conductance over the gate capacitance of every copy on it.
    """
    t0: float
    p1: float
    p2: float
    zero: float = math.inf
    doublet_pole: float = math.inf
    doublet_zero: float = math.inf

    def __call__(self, s):
        return (self.t0 * (1 + s / self.zero) / ((1 + s / self.p1) * (1 + s / self.p2))
                * (1 + s / self.doublet_zero) / (1 + s / self.doublet_pole))

    def numerator(self):
        return np.polymul([self.t0 / self.zero, self.t0], [1 / self.doublet_zero, 1])

    def denominator(self):
        return np.polymul(np.polymul([1 / self.p1, 1], [1 / self.p2, 1]), [1 / self.doublet_pole, 1])


# a fitted second pole this far above the fitted band is no pole of the band
OUT_OF_BAND = 20

# The doublet is looked for from this far below the crossover, and kept only where both of
# its frequencies lie between that and the top of the band.
DOUBLET_BELOW = 100


def levenberg_marquardt(residual, x, iterations=300):
    """Least squares of residual(x) from a start, with numerical derivatives."""
    damping = 1e-2
    for _ in range(iterations):
        r = residual(x)
        jacobian = np.array([(residual(x + d) - r) / 1e-7 for d in np.eye(len(x)) * 1e-7]).T
        normal, gradient = jacobian.T @ jacobian, jacobian.T @ r
        step = np.linalg.lstsq(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient, rcond=None)[0]
        if np.sum(residual(x + step) ** 2) < np.sum(r ** 2):
            x, damping = x + step, max(damping / 3, 1e-9)
        else:
            damping *= 5
    return x


def fit_loop(frequency, loop, top):
    """The loop model closest to a measured loop gain from 10 Hz to top (Hz), and its rms log error.

    The fit minimises the complex log error, so magnitude and phase weigh alike at every
    frequency. Two poles and a zero are fitted first. What they leave is searched for the
    bias line's doublet, which shows as a dip in the phase of the measured loop over the
    fitted one near the crossover, and all six are then fitted together from there.
    """
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    band = (frequency >= 10) & (frequency <= top)
    if band.sum() < 8:
        raise ModelError(f"{band.sum()} loop-gain points between 10 Hz and {top:.3g} Hz, at least 8 needed")
    if not np.all(np.isfinite(loop[band])) or np.any(loop[band] == 0):
        raise ModelError("the loop gain holds a zero or a value that is not finite")
    s, measured = 2j * np.pi * frequency[band], loop[band]
    crossing = 2 * np.pi * top

    def two_poles(x):
        t0, tau1, tau2 = np.exp(x[:3])
        return t0 * (1 + s * x[3] / crossing) / ((1 + s * tau1) * (1 + s * tau2))

    def with_doublet(x):
        pole, zero = np.exp(x[4:6])
        return two_poles(x) * (1 + s / zero) / (1 + s / pole)

    def residual_of(shape):
        def residual(x):
            with np.errstate(all="ignore"):
                error = np.log(shape(x) / measured)
            error = np.concatenate([error.real, error.imag])
            # a step that overflows is refused by its huge error
            return error if np.all(np.isfinite(error)) else np.full(error.shape, 1e3)
        return residual

    start = abs(measured[0])
    x = levenberg_marquardt(residual_of(two_poles),
                            np.array([math.log(start), math.log(start / crossing), math.log(1 / crossing), 0.0]))
    plain = loop_of(x, crossing)
    plain_error = float(np.sqrt(np.mean(residual_of(two_poles)(x) ** 2)))

    # doublet, started at the deepest phase dip of the measured loop over the plain fit
    lowest = crossing / (2 * np.pi * DOUBLET_BELOW * 5)
    near = frequency[band] >= lowest
    if near.sum() < 4:
        return in_band(plain, crossing), plain_error
    dip = 2 * np.pi * frequency[band][near][np.argmin(np.angle(measured[near] / plain(s[near])))]
    x = levenberg_marquardt(residual_of(with_doublet), np.concatenate([x, [math.log(dip / 1.01), math.log(dip * 1.01)]]))
    pole, zero = np.exp(x[4:6])
    if not (2 * np.pi * lowest <= min(pole, zero) and max(pole, zero) <= crossing):
        return in_band(plain, crossing), plain_error
    fitted = loop_of(x[:4], crossing)
    fitted = Loop(fitted.t0, fitted.p1, fitted.p2, fitted.zero, float(pole), float(zero))
    return in_band(fitted, crossing), float(np.sqrt(np.mean(residual_of(with_doublet)(x) ** 2)))


def loop_of(x, crossing):
    """The two-pole loop of the fit's parameters (log t0, log 1/p, log 1/p, crossing/zero)."""
    t0, tau1, tau2 = np.exp(x[:3])
    zero = crossing / x[3] if x[3] else math.inf
    # a time constant that the fit drove to zero is a pole at infinity
    with np.errstate(divide="ignore"):
        return Loop(float(t0), float(1 / max(tau1, tau2)), float(np.float64(1) / min(tau1, tau2)), float(zero))


def in_band(loop, top):
    """The loop without a second pole and zero that lie beyond what a fit up to top (rad/s) can place.

    A second pole far above the band comes from a pole and a zero that nearly cancel in it. The fit
    once put them at 2e9 MHz and 115 MHz, and the zero's feedthrough gave the step a false initial
    jump, so both are left out.
    """
    if loop.p2 > OUT_OF_BAND * top:
        return Loop(loop.t0, loop.p1, math.inf, math.inf, loop.doublet_pole, loop.doublet_zero)
    return loop


# Settling of the amplifying phase

def closed_loop_poles(loop):
    """Roots of 1 + T(s) = 0."""
    return np.roots(np.polyadd(loop.denominator(), loop.numerator()))


def step_error(loop, time):
    """Relative error y(t)/y(inf) - 1 of the closed loop T/(1 + T) after a unit step.

    By partial fractions, y(t) = H(0) + sum over the closed-loop poles s_k of
    N(s_k) / (s_k D'(s_k)) exp(s_k t), with H = N/D.
    """
    numerator = loop.numerator()
    denominator = np.polyadd(loop.denominator(), numerator)
    final = np.polyval(numerator, 0) / np.polyval(denominator, 0)
    slope = np.polyder(denominator)
    response = np.full(np.shape(time), final, complex)
    for pole in np.roots(denominator):
        if pole.real >= 0:
            raise ModelError(f"the closed loop has a pole at {pole / 2e6 / math.pi:.4g} MHz, not in the left half plane")
        response += np.polyval(numerator, pole) / (pole * np.polyval(slope, pole)) * np.exp(pole * np.asarray(time))
    return response.real / final - 1


def linear_settling(loop, band, points=200001):
    """Last time that the closed loop's step error lies outside +/-band."""
    slowest = min(abs(pole.real) for pole in closed_loop_poles(loop))
    time = np.linspace(0, (math.log(1 / band) + 10) / slowest, points)
    outside = np.nonzero(np.abs(step_error(loop, time)) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == points - 1:
        raise ModelError("the step error is still outside the band at the end of the window")
    return float(time[outside[-1] + 1])


def peak_rate(loop, points=200001):
    """Largest slope of the closed loop's unit step, per second."""
    slowest = min(abs(pole.real) for pole in closed_loop_poles(loop))
    time = np.linspace(0, 10 / slowest, points)
    return float(np.max(np.abs(np.gradient(step_error(loop, time), time))))


def slew_rate(tail_current, second_current, miller, load):
    """Largest output rate of the two-stage op-amp in V/s.

    The first stage can put at most its tail current into Cc, and a rising output gets at most
    the second-stage source's current for Cc and the load together.
    """
    return min(tail_current / miller, second_current / (miller + load))


def settling_time(loop, step, slew, band):
    """Time for a step to settle within band of its size: slewing first, then the linear loop.

    The output slews while the linear response would move faster than the slew rate, that is
    until the step left is slew / peak_rate. The linear loop then settles the rest, so its own
    band is band * step / left.
    """
    rate = peak_rate(loop)
    if step * rate <= slew:
        return linear_settling(loop, band)
    left = slew / rate
    return (step - left) / slew + linear_settling(loop, band * step / left)


def gain_error(open_loop_gain, beta):
    """Static gain error of the closed loop, 1/(1 + A0 beta)."""
    return 1 / (1 + open_loop_gain * beta)


# Gain settings of the network

GAINS = (4, 8)


@dataclass(frozen=True)
class Network:
    """Capacitors of the gain network (F): Cs, and the feedback halves Cfa (inn to out) and Cfb (inn to fb)."""
    sampling: float
    feedback_a: float
    feedback_b: float

    def feedback(self, setting):
        """Feedback capacitance in the amplifying loop, and the capacitance that the setting parks on vcm.

        Gain 4 keeps fb on out, so both halves feed back. Gain 8 puts fb on vcm during phi2, so
        Cfb hangs on inn beside Cs.
        """
        if setting == 4:
            return self.feedback_a + self.feedback_b, 0.0
        if setting == 8:
            return self.feedback_a, self.feedback_b
        raise ModelError(f"gain {setting}: the network has gains {' and '.join(map(str, GAINS))} only")

    def noise_gain(self, setting):
        """Output offset over the op-amp's offset, 1 + (Cs + parked)/Cf, from the charge on inn."""
        feedback, parked = self.feedback(setting)
        return 1 + (self.sampling + parked) / feedback

    def offset_factor(self, setting):
        """The op-amp's offset referred to the stage's input through the gain of the setting."""
        return self.noise_gain(setting) / setting


# Residual offset after the search

def decision_level(open_loop_gain, pole, wait, rise):
    """Least input offset that moves the open-loop output by rise within wait.

    A one-pole op-amp started at rest moves its output by A0 v (1 - exp(-wait pole)).
    """
    return rise / (open_loop_gain * (1 - math.exp(-wait * pole)))


def bits_of(codes):
    """Bit k of each code, as an array of shape codes.shape + (BITS,)."""
    codes = np.asarray(codes)
    return (codes[..., None] >> np.arange(BITS)) & 1


@dataclass
class TrimSamples:
    """Mismatch samples of op-amp and DAC.

    untrimmed: offset at mid code of each sample (V); step: the offset change when group k moves
    from trima to trimb, with each sample's own unit mismatch, shape (samples, BITS) (V).
    """
    untrimmed: np.ndarray
    step: np.ndarray

    def offset(self, codes):
        """Offset of every sample at its own code, cal low."""
        moved = bits_of(codes) - bits_of(MID_CODE)
        return self.untrimmed + np.sum(moved * self.step, axis=-1)


def search(offset_at, rounding, level, samples):
    """Successive approximation from the MSB: a trial bit is kept when the output rises.

    The output rises when the offset at the trial code, shifted by the rounding current that
    cal turns on, is above the decision level.
    """
    code = np.zeros(samples, dtype=int)
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        code = np.where(offset_at(trial) + rounding > level, trial, code)
    return code


# Mismatch

@dataclass(frozen=True)
class Pelgrom:
    """The kit's mismatch coefficients: threshold in V um and current factor in um."""
    threshold: float
    factor: float

    def sigmas(self, area):
        """Threshold and relative current-factor sigmas of a device of area um2."""
        root = math.sqrt(positive("device area", area))
        return self.threshold / root, self.factor / root


def kit_pelgrom(path):
    """delvto and factuo mismatch coefficients of the kit's low-voltage MOS, by model."""
    text = Path(path).read_text()
    found = {}
    for kind in ("nmos", "pmos"):
        values = []
        for parameter in ("delvto", "factuo"):
            match = re.search(rf"(?im)^\.param\s+sg13g2_lv_{kind}_{parameter}_mm\s*=\s*(\S+)", text)
            if not match:
                raise ModelError(f"{path} has no sg13g2_lv_{kind}_{parameter}_mm")
            values.append(positive(f"sg13g2_lv_{kind}_{parameter}_mm", match[1]))
        found[f"sg13_lv_{kind}"] = Pelgrom(*values)
    return found


def current_error(random, gm, current, area, pelgrom, samples):
    """Drain-current error of a device at fixed terminal voltages, one draw a sample (A).

    A threshold shift dV moves the current by -gm dV, and a current-factor error by I dbeta/beta.
    """
    threshold, factor = pelgrom.sigmas(area)
    return -gm * random.normal(0, threshold, samples) + current * random.normal(0, factor, samples)


def stack_weights(gm_bottom, gds_bottom, gms_top):
    """Shares of the bottom and top devices' current errors in a self-cascode's current.

    With gate and drain held, the middle node moves until both currents agree. The bottom's
    error reaches the drain scaled by gms_top / (gds_bottom + gms_top), the top's by
    gds_bottom / (gds_bottom + gms_top), where gms = gm + gmb.
    """
    total = gds_bottom + gms_top
    return gms_top / total, gds_bottom / total


# Noise sampled onto the next stage

def sampled_noise(temperature, sampling, feedback, next_stage, gain, beta, frequency, density, loop):
    """Input-referred noise variances (V2) of one amplified sample, by term.

    sampling: kT/Cs left on the sampling capacitors when phi1 opens.
    reset: kT/(Cs + Cf) stored on inn by the unity-gain reset, seen through the noise gain 1/beta.
    Cf here is all of the feedback capacitance, Cfa + Cfb, which the reset holds on inn in both gains.
    amplifier: the op-amp's input noise density through the closed loop, times 1/beta.
    next stage: kT/C of the next stage's own sampling capacitor.
    Every term but the first is referred to the input through the stage's gain.
    """
    kt = BOLTZMANN * (temperature + 273.15)
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 8 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("the noise density is missing, out of order, negative or not finite")
    closed = loop(2j * np.pi * frequency)
    closed = np.abs(closed / (1 + closed)) ** 2
    amplifier = np.trapezoid(density ** 2 * closed, frequency) / beta ** 2
    return {
        "sampling": kt / sampling,
        "reset": kt / (sampling + feedback) / (beta * gain) ** 2,
        "amplifier": amplifier / gain ** 2,
        "next_stage": kt / next_stage / gain ** 2,
    }


def figures_of_spread(values, bound):
    """Mean, standard deviation, largest magnitude and share within +/-bound of samples (mV in, mV out)."""
    values = np.asarray(values, float)
    return {
        "mean": float(np.mean(values)),
        "sd": float(np.std(values)),
        "worst": float(np.max(np.abs(values))),
        "yield_pct": float(100 * np.mean(np.abs(values) <= bound)),
    }
