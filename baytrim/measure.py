"""Waveform reading and time-domain measurements for the baytrim benches."""

import math
import os

import numpy as np


# A phase's final value is read this long before its clock falls through half its level.
# The switches start to turn off near that crossing, and their charge would otherwise move
# the final value by a few millivolts.
END_MARGIN = 50e-9


class WaveformError(ValueError):
    """A waveform file or window that cannot be measured."""


def _column_index(header, name):
    wanted = name.lower()
    aliases = {wanted}
    if wanted.startswith("i(") and wanted.endswith(")"):
        aliases.add(wanted[2:-1] + "#branch")
    for index, column in enumerate(header):
        if column.lower() in aliases:
            return index
    return None


def read_waveform(path, names, min_rows=3, first="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale (time, or frequency for an ac file) followed by one array for each
    name, in order.
    """
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such waveform file")
    with open(path, encoding="ascii", errors="replace") as stream:
        lines = [line.split() for line in stream if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    header = lines[0]
    if header[0].lower() != first:
        raise WaveformError(f"{path}: first column is {header[0]!r}, not {first} "
                            "(write it with wr_singlescale and wr_vecnames)")
    indices = []
    for name in names:
        index = _column_index(header, name)
        if index is None:
            raise WaveformError(f"{path}: no column {name!r} (columns: {' '.join(header)})")
        indices.append(index)

    rows = lines[1:]
    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    data = np.empty((len(rows), len(header)))
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise WaveformError(f"{path}:{number}: {len(row)} values for {len(header)} columns")
        try:
            data[number - 2] = [float(value) for value in row]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {' '.join(row)!r}") from None
    if not np.all(np.isfinite(data)):
        number = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0]) + 2
        raise WaveformError(f"{path}:{number}: NaN or infinite value")

    time = data[:, 0]
    backwards = np.nonzero(np.diff(time) <= 0)[0]
    if backwards.size:
        number = int(backwards[0]) + 3
        raise WaveformError(f"{path}:{number}: {first} does not increase "
                            f"({time[backwards[0]]:.12g} then {time[backwards[0] + 1]:.12g})")
    return (time, *(data[:, index] for index in indices))


def _check_series(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape:
        raise WaveformError("time and wave must be 1-D arrays of one length")
    if time.size < 2:
        raise WaveformError("a waveform needs at least two samples")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    return time, wave


def edges(time, wave, level, rising=True):
    """Times at which wave crosses level, by linear interpolation between samples."""
    time, wave = _check_series(time, wave)
    before, after = wave[:-1], wave[1:]
    if rising:
        found = np.nonzero((before < level) & (after >= level))[0]
    else:
        found = np.nonzero((before > level) & (after <= level))[0]
    fraction = (level - before[found]) / (after[found] - before[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def phase_value(time, wave, at):
    """Value of wave at a time, by linear interpolation."""
    time, wave = _check_series(time, wave)
    if not time[0] <= at <= time[-1]:
        raise WaveformError(f"no data at {at:.6g} s (waveform covers {time[0]:.6g} to {time[-1]:.6g} s)")
    return float(np.interp(at, time, wave))


def _window(time, wave, start, stop):
    """Samples strictly inside (start, stop) with interpolated end points."""
    if not stop > start:
        raise WaveformError(f"window ends at {stop:.6g} s, before it starts at {start:.6g} s")
    first = phase_value(time, wave, start)
    last = phase_value(time, wave, stop)
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_wave = np.concatenate(([first], wave[inside], [last]))
    return window_time, window_wave, int(np.count_nonzero(inside))


def settling_time(time, wave, start, stop, band):
    """Time after start from which wave stays within band * step of its value at stop.

    The step is the change between start and stop, so band = 1e-3 is 0.1%.
    """
    time, wave = _check_series(time, wave)
    if not band > 0:
        raise WaveformError(f"band must be positive, not {band}")
    window_time, window_wave, inside = _window(time, wave, start, stop)
    if inside == 0:
        raise WaveformError(f"no sample between {start:.6g} and {stop:.6g} s")
    final = window_wave[-1]
    step = abs(final - window_wave[0])
    if step == 0:
        raise WaveformError(f"no step between {start:.6g} and {stop:.6g} s")

    tolerance = band * step
    error = window_wave - final
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])

    # enter the band between the last sample outside and the next one
    boundary = final + math.copysign(tolerance, error[last])
    fraction = (boundary - window_wave[last]) / (window_wave[last + 1] - window_wave[last])
    entry = window_time[last] + fraction * (window_time[last + 1] - window_time[last])
    return float(entry - start)


def mean_over(time, wave, start, stop):
    """Time-average of wave over [start, stop], by the trapezoid rule."""
    time, wave = _check_series(time, wave)
    window_time, window_wave, _ = _window(time, wave, start, stop)
    area = np.sum(0.5 * (window_wave[1:] + window_wave[:-1]) * np.diff(window_time))
    return float(area / (stop - start))


def phases(time, clock, level=None):
    """Complete high periods of a clock as (rise, fall) pairs.

    The level defaults to half the clock's high level. A high period that is
    still open at the end of the data raises, because the file was cut short.
    """
    time, clock = _check_series(time, clock)
    if level is None:
        level = 0.5 * float(np.max(clock))
    if not level > 0:
        raise WaveformError("the clock never goes high")
    rises = edges(time, clock, level, rising=True)
    falls = edges(time, clock, level, rising=False)
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size == 0:
            raise WaveformError(f"the data ends inside the high period that starts at {rise:.6g} s "
                                "(cut short, or the clock inverted)")
        pairs.append((float(rise), float(later[0])))
    return pairs


def worst(values):
    """Largest of a non-empty sequence."""
    values = list(values)
    if not values:
        raise WaveformError("nothing to pick the worst of")
    return max(values)
