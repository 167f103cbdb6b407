# ==============================================================================
# noise.py    Stage-time jitter integrals from .noise data
# ==============================================================================

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_columns  # noqa: E402  one column reader for every bench

ELECTRON = 1.602176634e-19
STAGES   = 5


# ------------------------------------------------------------------------------
# Grids and interpolation
# ------------------------------------------------------------------------------

def finite(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{what} is not a finite number: {value!r}")
    return float(value)


def ramp(volts, *columns):
    """The columns sorted by node voltage, after checking that they fit one grid."""
    if len(volts) < 2:
        raise MeasureError(f"a ramp needs at least two voltages, got {len(volts)}")
    for column in columns:
        if len(column) != len(volts):
            raise MeasureError(f"{len(column)} values against {len(volts)} voltages")
    order = sorted(range(len(volts)), key=lambda index: volts[index])
    sorted_volts = [finite(volts[index], "a node voltage") for index in order]
    if any(high <= low for low, high in zip(sorted_volts, sorted_volts[1:])):
        raise MeasureError("the node voltages repeat")
    return [sorted_volts] + [[column[index] for index in order] for column in columns]


def positive(values, what):
    for value in values:
        if finite(value, what) <= 0:
            raise MeasureError(f"{what} must be positive along the ramp, got {value!r}")
    return values


def trapezoid(xs, ys):
    return sum((x1 - x0) * (y0 + y1) / 2 for x0, x1, y0, y1 in zip(xs, xs[1:], ys, ys[1:]))


def interpolate(xs, ys, x):
    """Linear in x, held flat beyond the ends."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    high = next(index for index, value in enumerate(xs) if value >= x)
    low = high - 1
    share = (x - xs[low]) / (xs[high] - xs[low])
    return ys[low] + share * (ys[high] - ys[low])


def spectrum_at(freqs, spectrum, frequency):
    """Log-log between points where both ends are positive, linear in log f elsewhere."""
    if not freqs[0] <= frequency <= freqs[-1]:
        raise MeasureError(f"{frequency:.3g} Hz is outside the .noise sweep ({freqs[0]:.3g} to {freqs[-1]:.3g} Hz)")
    high = next(index for index, value in enumerate(freqs) if value >= frequency)
    if freqs[high] == frequency or high == 0:
        return spectrum[high]
    low = high - 1
    share = math.log(frequency / freqs[low]) / math.log(freqs[high] / freqs[low])
    if spectrum[low] > 0 and spectrum[high] > 0:
        return spectrum[low] * (spectrum[high] / spectrum[low]) ** share
    return spectrum[low] + share * (spectrum[high] - spectrum[low])


def log_grid(low, high, per_decade):
    """Log-spaced points from low to high, both ends exact.

    The power form can land one rounding step past high, which then falls
    outside a sweep that ends there.
    """
    count = max(2, int(math.ceil(math.log10(high / low) * per_decade)) + 1)
    return [low] + [low * (high / low) ** (index / (count - 1)) for index in range(1, count - 1)] + [high]


# ------------------------------------------------------------------------------
# Ramp integrals
# ------------------------------------------------------------------------------

def stage_time(volts, currents, caps):
    """Ts = integral of C dV / I from the first to the last voltage."""
    volts, currents, caps = ramp(volts, currents, caps)
    positive(currents, "the charging current")
    positive(caps, "the node capacitance")
    return trapezoid(volts, [cap / current for cap, current in zip(caps, currents)])


def white_variance(volts, currents, caps, white):
    """Stage-time variance from a white current noise S (one-sided, A^2/Hz).

    The current depends on the node voltage, not on time, so a noise charge dq
    at voltage V moves the trajectory by dq / I(V) for good. Summed over the
    ramp this gives integral of (S/2) C dV / I^3, which counts electrons exactly
    for shot noise (S = 2qI). Dividing every term by I(Vtrip)^2 instead would
    hold only for a current that is a function of time alone.
    """
    volts, currents, caps, white = ramp(volts, currents, caps, white)
    positive(currents, "the charging current")
    positive(caps, "the node capacitance")
    for value in white:
        if finite(value, "the white noise density") < 0:
            raise MeasureError(f"the white noise density is negative: {value!r}")
    return trapezoid(volts, [density / 2 * cap / current ** 3
                             for density, cap, current in zip(white, caps, currents)])


def window(frequency, duration):
    """|H(f)|^2 of a rectangular window of one stage time."""
    angle = math.pi * frequency
    return (math.sin(angle * duration) / angle) ** 2


def window_integral(freqs, spectrum, duration, low, high, per_decade=400):
    """Integral from low to high of S(f) |H(f)|^2 df, S sampled at freqs."""
    grid = log_grid(low, high, per_decade)
    return trapezoid(grid, [spectrum_at(freqs, spectrum, frequency) * window(frequency, duration)
                            for frequency in grid])


def flicker_variance(volts, currents, caps, freqs, excess, low, high, duration=None):
    """Stage-time variance from the noise above the white floor.

    Each voltage's excess is weighted by 1/I(V)^2 as in white_variance and
    averaged over the time spent there. The result is then treated as a
    stationary spectrum seen through the window of one stage time, the ramp's
    own unless duration is given. This is an approximation for a spectrum that
    changes along the ramp. The integral runs from low (set by the record
    length) to high, above which the excess is taken as zero.
    """
    volts, currents, caps, excess = ramp(volts, currents, caps, excess)
    positive(currents, "the charging current")
    positive(caps, "the node capacitance")
    ramp_duration = stage_time(volts, currents, caps)
    if duration is None:
        duration = ramp_duration
    elif finite(duration, "the stage time") <= 0:
        raise MeasureError(f"the stage time must be positive, got {duration!r}")
    weighted = []
    for column in range(len(freqs)):
        weights = [row[column] / current ** 2 * cap / current for row, current, cap in zip(excess, currents, caps)]
        weighted.append(trapezoid(volts, weights) / ramp_duration)
    return window_integral(freqs, weighted, duration, low, high)


def window_average(freqs, spectrum, duration, low, high):
    """Variance of a noise averaged over duration: integral of S(f) sinc^2(pi f duration) df."""
    if finite(duration, "the window") <= 0:
        raise MeasureError(f"the window must be positive, got {duration!r}")
    return window_integral(freqs, spectrum, duration, low, high) / duration ** 2


def solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise MeasureError("the noise fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [value - factor * pivot for value, pivot in zip(rows[row], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def split_white(freqs, spectrum, top, decades=2):
    """White floor and flicker excess from a fit W + B/f + A f^2 over the decades below top.

    The f^2 term is the thermal noise of the array switches seen through their
    capacitors. It only appears because the node is held by an ideal source,
    so it is dropped from both parts.
    """
    spectrum_at(freqs, spectrum, top)
    band = [(frequency, value) for frequency, value in zip(freqs, spectrum) if top / 10 ** decades <= frequency <= top]
    if len(band) < 4 or min(value for _, value in band) <= 0:
        raise MeasureError(f"too few positive .noise points below {top:.3g} Hz to find the white floor")
    basis = lambda frequency: (1.0, 1 / frequency, frequency ** 2)
    matrix = [[sum(basis(f)[i] * basis(f)[j] / v ** 2 for f, v in band) for j in range(3)] for i in range(3)]
    vector = [sum(basis(f)[i] / v for f, v in band) for i in range(3)]
    scales = [math.sqrt(matrix[index][index]) for index in range(3)]
    scaled = [[matrix[i][j] / (scales[i] * scales[j]) for j in range(3)] for i in range(3)]
    white, _, rising = (value / scale for value, scale in zip(solve(scaled, [value / scale for value, scale in zip(vector, scales)]), scales))
    white = max(0.0, white)
    rising = max(0.0, rising)
    return white, [max(0.0, value - white - rising * frequency ** 2) for frequency, value in zip(freqs, spectrum)]


# ------------------------------------------------------------------------------
# Transient of one stage
# ------------------------------------------------------------------------------

def crossing(times, values, level, rising=True, after=None):
    """Time of the first crossing of level after the time after, linear between samples, or None."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError(f"{len(values)} values against {len(times)} times")
    for t0, t1, y0, y1 in zip(times, times[1:], values, values[1:]):
        if t1 <= t0:
            raise MeasureError(f"time does not advance at {t0!r}")
        if after is not None and t1 <= after:
            continue
        if (y0 < level <= y1) if rising else (y0 > level >= y1):
            return t0 + (level - y0) * (t1 - t0) / (y1 - y0)
    return None


def stage_run(times, columns, dc_trip, vdd):
    """Figures of one released stage from its transient.

    columns: en, the node x and trip. The stage time runs from en to trip,
    each through half the supply. The boost turns on with the trip and lifts
    the node within the time step of the trip's edge, so the leakage ramp
    ends at the last sample before that edge, never at a point interpolated
    onto the boost's step. The decision window runs from the node's crossing
    of the DC trip point to that sample. dc_trip None leaves the window out.
    """
    if len(columns) != 3:
        raise MeasureError(f"a stage run needs 3 columns, got {len(columns)}")
    enable, node, trip = columns
    half = finite(vdd, "the supply") / 2
    release = crossing(times, enable, half)
    if release is None:
        raise MeasureError("en never rises, so the stage was not released")
    tripped = crossing(times, trip, half, after=release)
    if tripped is None:
        raise MeasureError(f"the stage did not trip within {times[-1] - release:.4g} s of its release")
    last = max(index for index, time in enumerate(times) if time < tripped)
    decided, end = times[last], node[last]
    figures = {"stage": tripped - release, "trip": decided, "end_v": end}
    if dc_trip is None:
        return figures
    dc_cross = crossing(times, node, finite(dc_trip, "the DC trip point"), after=release)
    if dc_cross is None or dc_cross >= decided:
        raise MeasureError(f"the node does not pass the DC trip point {dc_trip:.4g} V before the trip")
    figures.update(dc_cross=dc_cross, window_slope=(end - dc_trip) / (decided - dc_cross))
    return figures


# ------------------------------------------------------------------------------
# Period
# ------------------------------------------------------------------------------

def period_ppm(stage_variance, duration, stages=STAGES):
    """RMS period jitter in ppm, stages adding in power."""
    if finite(stage_variance, "the stage variance") < 0 or finite(duration, "the stage time") <= 0:
        raise MeasureError(f"no period jitter from variance {stage_variance!r} and stage time {duration!r}")
    return 1e6 * math.sqrt(stages * stage_variance) / (stages * duration)


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def read_spectrum(path, count=1):
    """Frequencies and noise densities (V/sqrt(Hz)) squared into V^2/Hz."""
    freqs, densities_by_column = read_columns(path, count)
    if any(high <= low for low, high in zip(freqs, freqs[1:])) or freqs[0] <= 0:
        raise MeasureError(f"{path}: the frequencies are not positive and rising")
    columns = []
    for densities in densities_by_column:
        if any(value < 0 for value in densities):
            raise MeasureError(f"{path}: negative noise density")
        columns.append([value ** 2 for value in densities])
    return freqs, columns


def read_values(text, names):
    """{name: value} of the lines 'name = number' in an ngspice log; each name must appear."""
    found = {}
    for match in re.finditer(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name.lower() not in found:
            raise MeasureError(f"ngspice printed no {name}")
        try:
            values[name] = finite(float(found[name.lower()]), name)
        except ValueError:
            raise MeasureError(f"ngspice printed {name} = {found[name.lower()]!r}, not a number") from None
    return values
