# ==============================================================================
# measure.py    Period, drift and supply figures from bench data
# ==============================================================================

import math
from pathlib import Path


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Trim bench
# ------------------------------------------------------------------------------

TARGET_PERIOD_S = 10.0e-3
BOX_SPAN_C      = 70.0
BOX_REFERENCE_C = 27.0
NOMINAL_VDD     = 1.8


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasureError(f"{what} is not a finite number: {value!r}")
    return float(value)


def positive(value, what):
    value = number(value, what)
    if value <= 0:
        raise MeasureError(f"{what} must be positive, got {value}")
    return value


def read_columns(path, count):
    """Columns of an ngspice wrdata file, one time column before each vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    rows = []
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise MeasureError(f"{path}:{line_number}: {len(fields)} fields, expected {2 * count}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{line_number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{line_number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} rows")
    times = [row[0] for row in rows]
    return times, [[row[2 * index + 1] for row in rows] for index in range(count)]


def rising_edges(times, values, level):
    """Times at which values cross level upwards, linearly interpolated."""
    if len(times) != len(values):
        raise MeasureError(f"{len(values)} values against {len(times)} times")
    level = number(level, "the threshold")
    edges = []
    for index in range(1, len(times)):
        low, high = values[index - 1], values[index]
        if low < level <= high:
            start, stop = times[index - 1], times[index]
            edges.append(start + (stop - start) * (level - low) / (high - low))
    return edges


def closing_period(times, tick, done, level):
    """Time done rose and the tick period just before it.

    The engine counts its closing period at the chosen codes between the last
    two tick rises, and raises done a few reference cycles after the second.
    """
    done_edges = rising_edges(times, done, level)
    if not done_edges:
        raise MeasureError("done never rose")
    ticks = [edge for edge in rising_edges(times, tick, level) if edge < done_edges[0]]
    if len(ticks) < 2:
        raise MeasureError(f"{len(ticks)} tick rises before done, 2 needed")
    return done_edges[0], ticks[-1] - ticks[-2]


def handoffs(times, enables, start, stop, level):
    """Rises of each enable within [start, stop)."""
    start, stop = number(start, "the period start"), number(stop, "the period end")
    if stop <= start:
        raise MeasureError(f"the period ends at {stop} s, before its start at {start} s")
    if not enables:
        raise MeasureError("no enables given")
    if times[0] > start or times[-1] < stop:
        raise MeasureError(f"the data cover {times[0]} to {times[-1]} s, "
                           f"not the period {start} to {stop} s")
    return [sum(1 for edge in rising_edges(times, enable, level) if start <= edge < stop)
            for enable in enables]


def check_handoffs(counts, what):
    """A period of the ring holds exactly one rise of every enable."""
    if not counts or any(count != 1 for count in counts):
        raise MeasureError(f"{what}: enable rises {counts}, one each expected")
    return counts


def period_signed_pct(period, target=TARGET_PERIOD_S):
    period = positive(period, "the period")
    return 100.0 * (period - target) / target


def period_error_pct(period, target=TARGET_PERIOD_S):
    return abs(period_signed_pct(period, target))


def spread(periods, what):
    if len(periods) < 2:
        raise MeasureError(f"{what} needs at least two periods, got {len(periods)}")
    values = [positive(value, what) for value in periods.values()]
    return max(values) - min(values)


def drift_ppm_per_c(periods_by_temp, reference=BOX_REFERENCE_C, span=BOX_SPAN_C):
    """Box drift: (Tmax - Tmin) / (T(reference) x span)."""
    if reference not in periods_by_temp:
        raise MeasureError(f"no period at {reference} C")
    low, high = min(periods_by_temp), max(periods_by_temp)
    if high - low < span:
        raise MeasureError(f"temperatures {low} to {high} C do not cover {span} C")
    width = spread(periods_by_temp, "the box")
    return 1e6 * width / (periods_by_temp[reference] * span)


def supply_change_pct(periods_by_vdd, nominal=NOMINAL_VDD):
    if nominal not in periods_by_vdd:
        raise MeasureError(f"no period at {nominal} V")
    width = spread(periods_by_vdd, "the supply sweep")
    return 100.0 * width / periods_by_vdd[nominal]


def flattest_tc(cold_times, hot_times):
    """TC code with the smallest |t(hot) - t(cold)| over their mean.

    Codes that did not trip at both ends are passed as None and skipped.
    Ties go to the lower code.
    """
    if len(cold_times) != len(hot_times) or not cold_times:
        raise MeasureError(f"{len(cold_times)} cold and {len(hot_times)} hot charge times")
    best = None
    for code, (cold, hot) in enumerate(zip(cold_times, hot_times)):
        if cold is None or hot is None:
            continue
        cold = positive(cold, f"the cold charge time of code {code}")
        hot = positive(hot, f"the hot charge time of code {code}")
        slope = abs(hot - cold) / (0.5 * (hot + cold))
        if best is None or slope < best[1]:
            best = (code, slope)
    if best is None:
        raise MeasureError("no TC code tripped at both temperatures")
    return best


def capacitance(frequency, imag_admittance):
    frequency = positive(frequency, "the frequency")
    return number(imag_admittance, "the admittance") / (2.0 * math.pi * frequency)


def charge_fc(cap, trip_volts):
    cap = positive(cap, "the stage capacitance")
    trip_volts = positive(trip_volts, "the trip voltage")
    return 1e15 * cap * trip_volts


# ------------------------------------------------------------------------------
# Frequency array
# ------------------------------------------------------------------------------

ARRAY_CODES = 128


def array_caps(caps):
    """One finite capacitance for each array code, code 0 first."""
    if not isinstance(caps, (list, tuple)):
        raise MeasureError(f"the array capacitances must be a list, got {caps!r}")
    if len(caps) != ARRAY_CODES:
        raise MeasureError(f"{ARRAY_CODES} array capacitances expected, got {len(caps)}")
    return [number(cap, f"the capacitance at code {code}") for code, cap in enumerate(caps)]


def array_lsb(caps):
    """(C(127) - C(0)) / 127."""
    caps = array_caps(caps)
    return positive((caps[-1] - caps[0]) / (ARRAY_CODES - 1), "the array's LSB")


def array_dnl(caps):
    """DNL in LSB of every step from code k to k + 1, k = 0 to 126."""
    caps = array_caps(caps)
    lsb = array_lsb(caps)
    return [(caps[code + 1] - caps[code]) / lsb - 1 for code in range(ARRAY_CODES - 1)]


def worst_dnl(dnls):
    """Largest |DNL| and the lower code of its step. Ties go to the lower code."""
    if not isinstance(dnls, (list, tuple)) or not dnls:
        raise MeasureError(f"no DNL values: {dnls!r}")
    magnitudes = [abs(number(dnl, f"the DNL of step {code}")) for code, dnl in enumerate(dnls)]
    worst = max(magnitudes)
    return worst, magnitudes.index(worst)
