"""Reading ngspice wrdata waveforms."""

import math
import os
import re

import numpy as np

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
NOT_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)$", re.IGNORECASE)


class WaveformError(Exception):
    """A waveform file or a measurement on it that cannot be used."""


def base_name(name):
    """Lower-case vector name with a v(...) wrapper removed."""
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


class Waveform:
    """Named columns of one wrdata file, the first being the scale."""

    def __init__(self, path, names, data):
        self.path = path
        self.names = list(names)
        self.data = data

    def __len__(self):
        return self.data.shape[0]

    @property
    def scale(self):
        return self.data[:, 0]

    @property
    def scale_name(self):
        return self.names[0]

    def has(self, name):
        wanted = base_name(name)
        return any(base_name(other) == wanted for other in self.names)

    def column(self, name):
        wanted = base_name(name)
        matches = [index for index, other in enumerate(self.names)
                   if base_name(other) == wanted]
        if not matches:
            raise WaveformError(
                f"{self.path}: no column '{name}' (columns: {' '.join(self.names)})")
        if len(matches) > 1:
            found = " and ".join(self.names[index] for index in matches)
            raise WaveformError(f"{self.path}: column '{name}' is ambiguous ({found})")
        return self.data[:, matches[0]]

    def __getitem__(self, name):
        return self.column(name)


def parse_number(token, path, line_number):
    if NUMBER.match(token):
        value = float(token)
        if math.isfinite(value):
            return value
    if NOT_FINITE.match(token):
        raise WaveformError(f"{path}: line {line_number}: value '{token}' is NaN or infinite")
    raise WaveformError(f"{path}: line {line_number}: non-numeric token '{token}'")


def read_wrdata(path):
    """Read a file written with wr_singlescale and wr_vecnames set."""
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii", errors="replace") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None

    # find the header line
    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1)
                if line.strip()]
    if not numbered:
        raise WaveformError(f"{path}: empty file")
    header_number, names = numbered[0]
    if all(NUMBER.match(token) or NOT_FINITE.match(token) for token in names):
        raise WaveformError(
            f"{path}: no header line (set wr_vecnames before wrdata)")
    if len(numbered) == 1:
        raise WaveformError(f"{path}: no data rows under the header")

    # parse the rows
    rows = []
    for number, tokens in numbered[1:]:
        if len(tokens) != len(names):
            raise WaveformError(
                f"{path}: line {number}: {len(tokens)} values where the header "
                f"(line {header_number}) names {len(names)}")
        rows.append([parse_number(token, path, number) for token in tokens])
    data = np.array(rows, dtype=float)

    # check the time scale
    if base_name(names[0]) == "time":
        steps = np.diff(data[:, 0])
        if np.any(steps < 0):
            index = int(np.flatnonzero(steps < 0)[0]) + 1
            line = numbered[index + 1][0]
            raise WaveformError(
                f"{path}: line {line}: time goes backwards "
                f"({data[index - 1, 0]:.6g} s to {data[index, 0]:.6g} s)")

    return Waveform(path, names, data)


def crossings(time, values, level):
    """Times where values cross level, with +1 for rising and -1 for falling.

    Samples lying exactly on the level belong to neither side, so a trace that
    touches the level and turns back makes no crossing.
    """
    offset = np.asarray(values, dtype=float) - level
    sided = np.flatnonzero(offset != 0)
    if sided.size < 2:
        return np.empty(0), np.empty(0, dtype=int)
    signs = np.sign(offset[sided]).astype(int)
    changes = np.flatnonzero(signs[1:] != signs[:-1])
    before = sided[changes]
    after = sided[changes + 1]

    # interpolate inside the segment, or take the first sample on the level
    times = np.empty(changes.size)
    adjacent = after == before + 1
    first = before[adjacent]
    second = first + 1
    fraction = -offset[first] / (offset[second] - offset[first])
    times[adjacent] = time[first] + fraction * (time[second] - time[first])
    times[~adjacent] = time[before[~adjacent] + 1]
    return times, signs[changes + 1]


def value_at(time, values, when):
    return float(np.interp(when, time, values))


def last_sample_before(time, when):
    """Index of the last sample strictly before when (or at it, for the last sample)."""
    index = int(np.searchsorted(time, when, side="left")) - 1
    return max(index, 0)


def window(time, values, start, stop):
    """Samples between start and stop, with interpolated end points."""
    inside = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_values = np.concatenate(
        ([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    return window_time, window_values


def last_outside(time, values, center, band):
    """Last time at which |values - center| > band, or None if never.

    Returns the last time of the trace when its last sample is outside.
    """
    error = np.asarray(values, dtype=float) - center
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return None
    index = int(outside[-1])
    if index == error.size - 1:
        return float(time[-1])

    # interpolate where the error re-enters the band
    edge = band if error[index] > 0 else -band
    fraction = (error[index] - edge) / (error[index] - error[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def local_slope(time, values, when, half_width=2):
    """dV/dt at when from a least-squares parabola through nearby samples."""
    index = int(np.searchsorted(time, when, side="right")) - 1
    low = max(index - half_width + 1, 0)
    high = min(index + half_width + 1, time.size)
    offset = time[low:high] - when
    span = float(np.ptp(offset)) if offset.size else 0.0
    if offset.size < 3 or span == 0:
        raise WaveformError(f"too few samples near t = {when:.6g} s to fit a slope")

    # fit in time scaled to the span to keep the fit well conditioned
    scaled = offset / span
    degree = 2 if np.unique(scaled).size >= 3 else 1
    coefficients = np.polyfit(scaled, values[low:high], degree)
    return float(coefficients[-2]) / span
