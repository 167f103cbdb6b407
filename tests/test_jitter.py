# ==============================================================================
# test_jitter.py    Known answers for the jitter integrals
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import jitter  # noqa: E402
import noise  # noqa: E402
from noise import ELECTRON, MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
EULER = 0.5772156649015329


def approx(expected, rel=1e-6, abs=0.0):
    # pytest's default absolute tolerance of 1e-12 would pass any two variances in s^2
    return pytest.approx(expected, rel=rel, abs=abs)


def linear_ramp(start, end, trip=0.8, count=801):
    volts = [trip * index / (count - 1) for index in range(count)]
    currents = [start + (end - start) * volt / trip for volt in volts]
    return volts, currents


def stage_ppm(volts, currents, caps, white):
    return 1e6 * math.sqrt(noise.white_variance(volts, currents, caps, white)) / noise.stage_time(volts, currents, caps)


# ------------------------------------------------------------------------------
# White part
# ------------------------------------------------------------------------------

def test_constant_shot_current_gives_316_ppm_a_stage():
    volts, currents = linear_ramp(1e-9, 1e-9)
    caps = [2e-12] * len(volts)
    white = [2 * ELECTRON * current for current in currents]
    assert noise.stage_time(volts, currents, caps) == approx(1.6e-3, rel=1e-9)
    assert stage_ppm(volts, currents, caps, white) == approx(316.2, abs=0.5)
    variance = noise.white_variance(volts, currents, caps, white)
    assert noise.period_ppm(variance, 1.6e-3) == approx(316.2 / math.sqrt(5), abs=0.3)


def test_falling_shot_current_counts_electrons():
    # Same charge, 3.5 nA falling to 1 nA: var = q C integral dV / I^2 = q C Vt / (3.5 nA x 1 nA)
    volts, currents = linear_ramp(3.5e-9, 1e-9)
    caps = [2e-12] * len(volts)
    white = [2 * ELECTRON * current for current in currents]
    expected = ELECTRON * 2e-12 * 0.8 / (3.5e-9 * 1e-9)
    assert noise.white_variance(volts, currents, caps, white) == approx(expected, rel=1e-4)
    assert noise.stage_time(volts, currents, caps) == approx(2e-12 * 0.8 * math.log(3.5) / 2.5e-9, rel=1e-4)
    assert stage_ppm(volts, currents, caps, white) == approx(337.3, abs=0.5)


def test_time_spent_at_low_current_sets_the_variance():
    # 0.1 V at 3.5 nA and 0.7 V at 1 nA, against the reverse: q C integral dV / I^2 gives 0.708 against 0.157
    volts = [0.8 * index / 800 for index in range(801)]
    mostly_low = [3.5e-9 if volt < 0.1 else 1e-9 for volt in volts]
    mostly_high = [3.5e-9 if volt < 0.7 else 1e-9 for volt in volts]
    caps = [2e-12] * len(volts)
    unit = ELECTRON * 2e-12 / 1e-18
    for currents, weight in ((mostly_low, 0.1 / 12.25 + 0.7), (mostly_high, 0.7 / 12.25 + 0.1)):
        white = [2 * ELECTRON * current for current in currents]
        assert noise.white_variance(volts, currents, caps, white) == approx(unit * weight, rel=1e-2)
        assert noise.white_variance(volts[::-1], currents[::-1], caps, white[::-1]) == approx(unit * weight, rel=1e-2)


def test_point_order_does_not_matter():
    volts, currents = linear_ramp(3.5e-9, 1e-9, count=41)
    caps = [2e-12 + 1e-13 * volt for volt in volts]
    white = [2 * ELECTRON * current for current in currents]
    forward = noise.white_variance(volts, currents, caps, white)
    backward = noise.white_variance(volts[::-1], currents[::-1], caps[::-1], white[::-1])
    assert forward == approx(backward, rel=1e-12)


# ------------------------------------------------------------------------------
# Flicker part
# ------------------------------------------------------------------------------

def test_window_of_a_flat_spectrum_is_half_the_stage_time():
    duration = 2e-3
    freqs = noise.log_grid(1e-3, 1e7, 10)
    integral = noise.window_integral(freqs, [1.0] * len(freqs), duration, 0.1, 20 / duration)
    tail = 1 / (2 * math.pi ** 2 * 20 / duration)
    assert integral == approx(duration / 2 - tail, rel=2e-3)


def test_window_of_one_over_f():
    # integral of sin^2 u / u^3 from u0 = ln(1/u0) + 3/2 - gamma - ln 2 for small u0
    duration, low = 2e-3, 0.1
    freqs = noise.log_grid(1e-3, 1e7, 10)
    integral = noise.window_integral(freqs, [1 / frequency for frequency in freqs], duration, low, 20 / duration)
    start, stop = math.pi * low * duration, math.pi * 20
    expected = duration ** 2 * (math.log(1 / start) + 1.5 - EULER - math.log(2) - 1 / (4 * stop ** 2))
    assert integral == approx(expected, rel=5e-3)


def test_flicker_scales_with_the_inverse_square_of_the_current():
    volts, currents = linear_ramp(1e-9, 1e-9, count=11)
    caps = [2e-12] * len(volts)
    freqs = noise.log_grid(1e-2, 1e5, 10)
    relative = 1e-8
    excess = [[relative * current ** 2 / frequency for frequency in freqs] for current in currents]
    variance = noise.flicker_variance(volts, currents, caps, freqs, excess, 0.1, 1e4)
    duration = 1.6e-3
    direct = relative * noise.window_integral(freqs, [1 / frequency for frequency in freqs], duration, 0.1, 1e4)
    assert variance == approx(direct, rel=1e-6)
    louder = [[value * 4 for value in row] for row in excess]
    assert noise.flicker_variance(volts, currents, caps, freqs, louder, 0.1, 1e4) == approx(4 * variance, rel=1e-9)


def test_white_floor_is_split_from_flicker():
    freqs, (spectrum,) = noise.read_spectrum(CASES / "jitter_path.dat")
    white, excess = noise.split_white(freqs, spectrum, 1e4)
    assert white == approx(1e-28, rel=0.02)
    assert noise.spectrum_at(freqs, excess, 1.0) == approx(1e-25, rel=0.01)


def test_white_floor_survives_a_rising_switch_noise():
    freqs = noise.log_grid(1e-2, 1e6, 10)
    spectrum = [1e-28 + 1e-25 / frequency + 1e-37 * frequency ** 2 for frequency in freqs]
    white, excess = noise.split_white(freqs, spectrum, 1e5)
    assert white == approx(1e-28, rel=0.02)
    assert noise.spectrum_at(freqs, excess, 1e5) == approx(1e-30, rel=0.05)


# ------------------------------------------------------------------------------
# Decision window and transient
# ------------------------------------------------------------------------------

def test_window_average_of_a_flat_spectrum():
    # white noise averaged over tau has variance S / (2 tau)
    freqs = noise.log_grid(1e-5, 1e8, 10)
    for tau in (1e-3, 1e-4):
        assert noise.window_average(freqs, [1e-10] * len(freqs), tau, 1e-5, 1e8) == approx(1e-10 / (2 * tau), rel=2e-3)


def test_window_average_of_one_over_f():
    # for A / f the average over tau is A (ln(1 / (pi f0 tau)) + 3/2 - gamma - ln 2)
    freqs = noise.log_grid(1e-5, 1e8, 10)
    for tau in (1e-3, 1e-4):
        expected = 1e-9 * (math.log(1 / (math.pi * 0.1 * tau)) + 1.5 - EULER - math.log(2))
        assert noise.window_average(freqs, [1e-9 / frequency for frequency in freqs], tau, 0.1, 1e8) == approx(expected, rel=5e-3)


def test_flicker_window_follows_the_stage_time_given():
    volts, currents = linear_ramp(1e-9, 1e-9, count=11)
    caps = [2e-12] * len(volts)
    freqs = noise.log_grid(1e-2, 1e5, 10)
    excess = [[1e-8 * current ** 2 / frequency for frequency in freqs] for current in currents]
    own = noise.flicker_variance(volts, currents, caps, freqs, excess, 0.1, 1e4)
    longer = noise.flicker_variance(volts, currents, caps, freqs, excess, 0.1, 1e4, duration=3.2e-3)
    direct = 1e-8 * noise.window_integral(freqs, [1 / frequency for frequency in freqs], 3.2e-3, 0.1, 1e4)
    assert longer == approx(direct, rel=1e-6)
    assert longer > 3 * own
    with pytest.raises(MeasureError, match="positive"):
        noise.flicker_variance(volts, currents, caps, freqs, excess, 0.1, 1e4, duration=-1e-3)


def stage_columns(trip_at=2.01e-3, end=0.5, count=2001, trips=1):
    # en rises at 10 us, the node ramps to end at 2.01 ms, trip rises there and
    # the boost lifts the node to 0.9 V at the same sample
    times = [2.2e-3 * index / (count - 1) for index in range(count)]
    enable = [0.0 if time < 10e-6 else 1.8 for time in times]
    node = [0.9 if time >= trip_at else max(0.0, min(end, end * (time - 10e-6) / 2e-3)) for time in times]
    trip = [1.8 if any(at <= time < at + 5e-5 for at in (trip_at, trip_at - 1e-3)[:trips]) else 0.0 for time in times]
    return times, [enable, node, trip]


def test_stage_run_known_window():
    times, columns = stage_columns()
    figures = noise.stage_run(times, columns, 0.3, 1.8)
    assert figures["stage"] == approx(2.0e-3, rel=2e-3)
    # the node before the boost's step, never a point on that step
    assert figures["end_v"] == approx(0.5, rel=1e-3)
    assert figures["dc_cross"] == approx(1.21e-3, rel=2e-3)
    assert figures["window_slope"] == approx(250, rel=1e-2)
    assert "dc_cross" not in noise.stage_run(times, columns, None, 1.8)


def test_stage_run_takes_the_first_trip():
    times, columns = stage_columns(trips=2)
    assert noise.stage_run(times, columns, 0.1, 1.8)["stage"] == approx(1.0e-3, rel=3e-3)


def test_stage_run_without_a_trip_or_a_release_fails():
    times, (enable, node, trip) = stage_columns()
    with pytest.raises(MeasureError, match="did not trip"):
        noise.stage_run(times, [enable, node, [0.0] * len(times)], 0.3, 1.8)
    with pytest.raises(MeasureError, match="not released"):
        noise.stage_run(times, [[0.0] * len(times), node, trip], 0.3, 1.8)
    with pytest.raises(MeasureError, match="DC trip point"):
        noise.stage_run(times, [enable, node, trip], 0.6, 1.8)
    with pytest.raises(MeasureError, match="3 columns"):
        noise.stage_run(times, [enable, node], 0.3, 1.8)


def test_crossing_in_both_directions():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 0.0]
    assert noise.crossing(times, values, 0.5) == approx(0.5)
    assert noise.crossing(times, values, 0.5, rising=False) == approx(1.5)
    assert noise.crossing(times, values, 0.5, after=1.0) == approx(2.5)
    assert noise.crossing(times, values, 2.0) is None
    with pytest.raises(MeasureError, match="advance"):
        noise.crossing([0.0, 1.0, 1.0], [0.0, 0.2, 1.0], 0.5)


def test_period_from_stage_variance():
    assert noise.period_ppm((2e-6) ** 2, 2e-3) == approx(1e6 * math.sqrt(5) * 2e-6 / 1e-2, rel=1e-12)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_reversed_sense_current_fails():
    volts, currents = linear_ramp(1e-9, 1e-9, count=11)
    with pytest.raises(MeasureError, match="positive"):
        noise.stage_time(volts, [-current for current in currents], [2e-12] * 11)


def test_not_a_number_fails():
    volts, currents = linear_ramp(1e-9, 1e-9, count=11)
    currents[4] = math.nan
    with pytest.raises(MeasureError, match="finite"):
        noise.white_variance(volts, currents, [2e-12] * 11, [1e-28] * 11)


def test_missing_noise_output_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        noise.read_spectrum(tmp_path / "path_00.dat")


def test_garbled_noise_output_fails():
    with pytest.raises(MeasureError, match="not a number"):
        noise.read_spectrum(CASES / "jitter_garbled.dat")
    with pytest.raises(MeasureError, match="1 rows"):
        noise.read_spectrum(CASES / "jitter_short.dat")


def test_spectrum_outside_the_sweep_fails():
    freqs, (spectrum,) = noise.read_spectrum(CASES / "jitter_path.dat")
    with pytest.raises(MeasureError, match="outside"):
        noise.split_white(freqs, spectrum, 1e7)


def test_log_values_missing_or_garbled_fail():
    text = (CASES / "jitter_noise.log").read_text()
    assert noise.read_values(text, ["current_00", "cap_00"]) == {"current_00": 2.5668818274e-08, "cap_00": 3.3284737542e-12}
    with pytest.raises(MeasureError, match="no current_01"):
        noise.read_values(text, ["current_01"])
    with pytest.raises(MeasureError, match="not a number"):
        noise.read_values(text, ["cap_01"])


def run_command(tmp_path, **settings):
    """The jitter bench run as signoff runs it, with the settings given."""
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_VDD="1.8", **settings)
    environment.pop("SIGNOFF_PROCESS", None)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "jitter.py")], env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "period_ppm" not in done.stdout
    return done.stderr


def test_command_fails_without_its_netlist(tmp_path):
    assert "missing" in run_command(tmp_path)


def test_log_grid_ends_exactly_on_its_bounds():
    # 1e-5 to 1e8 at 100 a decade lands one rounding step above 1e8 in the power form
    grid = noise.log_grid(1e-5, 1e8, 100)
    assert grid[0] == 1e-5 and grid[-1] == 1e8
    assert len(grid) == 1301
    assert all(low < high for low, high in zip(grid, grid[1:]))


# ------------------------------------------------------------------------------
# Trimmed codes
# ------------------------------------------------------------------------------

def test_trimmed_codes_of_every_process():
    for process in ("tt", "ss", "ff", "sf", "fs"):
        tc, rng, fc = jitter.trimmed_codes(process)
        assert 0 <= tc < 16 and 0 <= rng < 8 and 0 <= fc < 128


def test_trimmed_codes_bad_table_fails(tmp_path):
    garbled = CASES / "trimmed_codes_garbled.toml"
    with pytest.raises(MeasureError, match="rng must be a 3-bit code"):
        jitter.trimmed_codes("tt", garbled)
    with pytest.raises(MeasureError, match="fc must be a 7-bit code"):
        jitter.trimmed_codes("ss", garbled)
    with pytest.raises(MeasureError, match="fc must be a 7-bit code, not None"):
        jitter.trimmed_codes("ff", garbled)
    with pytest.raises(MeasureError, match="no codes for process 'nokit'"):
        jitter.trimmed_codes("nokit", garbled)
    with pytest.raises(MeasureError):
        jitter.trimmed_codes("tt", CASES / "trimmed_codes_broken.toml")
    with pytest.raises(MeasureError):
        jitter.trimmed_codes("tt", tmp_path / "missing.toml")


def test_command_fails_without_its_process(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    assert "SIGNOFF_PROCESS" in run_command(tmp_path, SIGNOFF_TEMP="27")


def test_current_bench_runs_at_the_tt_codes():
    # current.sp ties the timer's code pins by hand, so it must follow the table
    text = (ROOT / "benches" / "current.sp").read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith("xtimer "))
    pins = line.split()[3:17]
    assert set(pins) <= {"code_low", "code_high"} and len(pins) == 14
    bits = [pin == "code_high" for pin in pins]
    value = lambda part: sum(1 << index for index, bit in enumerate(part) if bit)
    assert (value(bits[0:4]), value(bits[4:7]), value(bits[7:14])) == jitter.trimmed_codes("tt")
