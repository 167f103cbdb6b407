# ==============================================================================
# test_box.py    Known answers and bad input for the one-stage box
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import box
import measure
import spicerun

VOLTS = [0.01 * step for step in range(101)]


# ------------------------------------------------------------------------------
# Ramp time
# ------------------------------------------------------------------------------

def test_constant_current_ramp():
    currents = [2e-9] * len(VOLTS)
    assert box.ramp_time(VOLTS, currents, 0.5, 4e-12) == pytest.approx(1e-3, rel=1e-9)


def test_falling_current_ramp():
    # I = I0 (1 - V / Vm) gives t = C Vm / I0 ln(Vm / (Vm - trip))
    volts = [0.0005 * step for step in range(1601)]
    currents = [1e-9 * (1 - volt / 1.0) for volt in volts]
    expected = 3e-12 * 1.0 / 1e-9 * math.log(1.0 / 0.3)
    assert box.ramp_time(volts, currents, 0.7, 3e-12) == pytest.approx(expected, rel=1e-4)


def test_trip_between_points_is_interpolated():
    currents = [1e-9] * len(VOLTS)
    assert box.ramp_time(VOLTS, currents, 0.333, 1e-12) == pytest.approx(0.333e-3, rel=1e-9)


def test_current_that_stops_never_trips():
    currents = [1e-9 if volt < 0.4 else 0.0 for volt in VOLTS]
    assert box.ramp_time(VOLTS, currents, 0.7, 1e-12) is None


def test_trip_beyond_sweep_fails():
    with pytest.raises(box.BoxError, match="beyond"):
        box.ramp_time(VOLTS, [1e-9] * len(VOLTS), 1.5, 1e-12)


def test_garbled_current_fails():
    currents = [1e-9] * len(VOLTS)
    currents[10] = float("nan")
    with pytest.raises(measure.MeasureError, match="not a finite"):
        box.ramp_time(VOLTS, currents, 0.7, 1e-12)


def test_short_current_list_fails():
    with pytest.raises(box.BoxError, match="against"):
        box.ramp_time(VOLTS, [1e-9] * 10, 0.7, 1e-12)


# ------------------------------------------------------------------------------
# DC trip point and transient edge
# ------------------------------------------------------------------------------

def test_dc_trip_known_answer():
    inverter = [1.8, 1.8, 1.7, 1.5, 0.4, 0.4]
    volts = [0.6, 0.65, 0.7, 0.75, 0.8, 0.85]
    assert box.dc_trip(volts, inverter, 1.62) == pytest.approx(0.72, rel=1e-9)


def test_dc_trip_rise_is_not_a_trip():
    assert box.dc_trip([0.0, 0.5, 1.0], [0.4, 1.0, 1.8], 1.62) is None


def test_edge_known_answer():
    assert box.edge(1.0e-3, 0.2, 1.1e-3, 1.6, 0.9) == pytest.approx(1.05e-3, rel=1e-9)


def test_run_that_did_not_trip_has_no_edge():
    assert box.edge(1.0e-3, 0.0, 1.1e-3, 0.1, 0.9) is None


def test_garbled_edge_fails():
    with pytest.raises(measure.MeasureError):
        box.edge(1.0e-3, float("inf"), 1.1e-3, 1.6, 0.9)


# ------------------------------------------------------------------------------
# Superposed TC codes, range pick and box
# ------------------------------------------------------------------------------

def test_superpose_known_answer():
    base = [10.0, 5.0]
    segments = [[11.0, 6.0], [12.0, 7.0], [14.0, 9.0], [18.0, 13.0]]
    assert box.superpose(base, segments, 0) == base
    assert box.superpose(base, segments, 5) == [15.0, 10.0]
    assert box.superpose(base, segments, 15) == [25.0, 20.0]


def test_superpose_bad_code_fails():
    with pytest.raises(box.BoxError, match="out of range"):
        box.superpose([1.0], [[1.0]] * 4, 16)


def test_nearest_range_in_both_orders():
    assert box.nearest_range({0: 8e-3, 1: 2.5e-3, 2: 1.1e-3}, 2e-3) == 1
    assert box.nearest_range({2: 1.1e-3, 1: 2.5e-3, 0: 8e-3}, 2e-3) == 1
    assert box.nearest_range({0: 3.9e-3, 1: 1.1e-3, 2: None}, 2e-3) == 1


def test_no_range_trips_fails():
    with pytest.raises(box.BoxError, match="no range"):
        box.nearest_range({0: None, 1: None}, 2e-3)


def test_stage_box_known_answer_in_both_orders():
    times = {0: 3e-3, 15: 2.5e-3, 27: 2e-3, 40: 1.8e-3, 55: 1.5e-3, 70: 1e-3}
    expected = 1e6 * 2e-3 / (2e-3 * 70)
    assert box.stage_box(times) == pytest.approx(expected, rel=1e-9)
    flipped = {0: 1e-3, 15: 1.5e-3, 27: 2e-3, 40: 1.8e-3, 55: 2.5e-3, 70: 3e-3}
    assert box.stage_box(flipped) == pytest.approx(expected, rel=1e-9)


def test_stage_box_with_missing_trip_fails():
    times = {0: None, 15: 2.5e-3, 27: 2e-3, 40: 1.8e-3, 55: 1.5e-3, 70: 1e-3}
    with pytest.raises(box.BoxError, match="no trip at 0 C"):
        box.stage_box(times)


def test_stage_box_without_reference_fails():
    with pytest.raises(measure.MeasureError, match="no period at 27"):
        box.stage_box({0: 3e-3, 70: 1e-3})


# ------------------------------------------------------------------------------
# Release-to-trip runs
# ------------------------------------------------------------------------------

RELEASE_LOG = """release_0 = 2.0e-05
before_0 = 2.02e-03
after_0 = 2.04e-03
low_0 = 0.4
high_0 = 1.4
release_1 = 2.0e-05
before_1 = 9.0e-03
after_1 = 9.1e-03
low_1 = 0.1
high_1 = 0.2
"""


def test_release_trip_times_known_answer():
    tripped, stalled = box.release_trip_times(RELEASE_LOG, 2, 0.9)
    assert tripped == pytest.approx(2.03e-3 - 2.0e-5)
    assert stalled is None


def test_release_trip_times_missing_value_fails():
    with pytest.raises(spicerun.RunError, match="high_1"):
        box.release_trip_times(RELEASE_LOG.replace("high_1 = 0.2\n", ""), 2, 0.9)


def test_release_trip_control_one_run_a_code_set():
    lines = box.release_trip_control([{"tc": 0, "rng": 2, "fc": 72}, {"tc": 0, "rng": 2, "fc": 32}],
                                     [2e-3, 1e-3], 1.8, "en0", "trip0")
    runs = [line for line in lines if line.startswith("tran ")]
    assert len(runs) == 2
    assert runs[0].split()[1] == f"{2e-3 / box.STAGE_STEPS:.4g}"
    assert "meas tran release_1 when v(en0)=0.9 rise=1" in lines
    assert "let high_0 = v(trip0)[last]" in lines
