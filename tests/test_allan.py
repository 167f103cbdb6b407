# ==============================================================================
# test_allan.py    Known answers and bad input for the Allan deviation
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import allan  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = 0.01


def ticks_from(periods):
    return numpy.concatenate(([0.0], numpy.cumsum(periods)))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_alternating_periods():
    # x alternates 0, a, so the second difference at m = 1 is 2a and at m = 2 zero
    step = 1e-6
    periods = PERIOD + step * numpy.array([1.0, -1.0] * 500)
    adev = allan.overlapping_adev(ticks_from(periods), (PERIOD, 2 * PERIOD))
    assert adev[PERIOD] == pytest.approx(math.sqrt(2) * step / PERIOD, rel=1e-6)
    assert adev[2 * PERIOD] == pytest.approx(0.0, abs=1e-12)


def test_constant_period_has_no_deviation():
    adev = allan.overlapping_adev(ticks_from(numpy.full(1000, PERIOD)), (0.1, 1.0))
    assert max(adev.values()) < 1e-12


def test_white_period_noise_follows_square_root():
    generator = numpy.random.default_rng(3)
    sigma = 100e-6
    periods = PERIOD * (1 + sigma * generator.standard_normal(400_000))
    taus = (0.1, 1.0, 10.0, 100.0)
    adev = allan.overlapping_adev(ticks_from(periods), taus)
    for tau in taus:
        assert adev[tau] == pytest.approx(sigma * math.sqrt(PERIOD / tau), rel=0.10)


def flicker_periods(count, level, seed):
    """Periods whose fractional error has the one-sided spectrum level / f."""
    generator = numpy.random.default_rng(seed)
    freqs = numpy.fft.rfftfreq(count, PERIOD)
    shape = numpy.zeros_like(freqs)
    shape[1:] = numpy.sqrt(level / freqs[1:] * count / (2 * PERIOD))
    spectrum = shape * (generator.standard_normal(len(freqs)) + 1j * generator.standard_normal(len(freqs))) / math.sqrt(2)
    fraction = numpy.fft.irfft(spectrum, count)
    return PERIOD * (1 + fraction)


def test_flicker_noise_is_flat():
    level = 1e-10
    periods = flicker_periods(1 << 20, level, 5)
    taus = (0.1, 1.0, 10.0, 100.0)
    adev = allan.overlapping_adev(ticks_from(periods), taus)
    floor = math.sqrt(2 * math.log(2) * level)
    for tau in taus:
        assert adev[tau] == pytest.approx(floor, rel=0.20)


def test_white_line_falls_as_square_root():
    line = allan.white_line(40e-6, 0.01, (1, 4, 100))
    assert line[1] == pytest.approx(4e-6)
    assert line[4] == pytest.approx(2e-6)
    assert line[100] == pytest.approx(0.4e-6)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_garbled_ticks_fail():
    with pytest.raises(allan.AllanError, match="not a number"):
        allan.read_ticks(CASES / "allan_garbled.txt")


def test_falling_ticks_fail():
    with pytest.raises(allan.AllanError, match="do not rise"):
        allan.read_ticks(CASES / "allan_falling.txt")


def test_missing_ticks_fail():
    with pytest.raises(allan.AllanError, match="missing"):
        allan.read_ticks(CASES / "allan_absent.txt")


def test_short_record_fails():
    ticks = allan.read_ticks(CASES / "allan_short.txt")
    with pytest.raises(allan.AllanError, match="needs"):
        allan.overlapping_adev(ticks, (0.01, 3600))


def test_tau_below_the_period_fails():
    with pytest.raises(allan.AllanError, match="shorter"):
        allan.overlapping_adev(ticks_from(numpy.full(100, PERIOD)), (0.001,))


def test_white_level_known_answer():
    params = allan.read_params(CASES / "model_params.txt")
    charge = (1.83e-12 + 72 * 1.61e-13) * 0.34
    assert allan.white_level(params, 2, 72) == pytest.approx(math.sqrt(4e-20 / charge / 5), rel=1e-9)


def test_garbled_parameters_fail():
    with pytest.raises(allan.AllanError, match="not a name and a number"):
        allan.read_params(CASES / "model_params_garbled.txt")
