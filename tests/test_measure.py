# ==============================================================================
# test_measure.py    Known answers and bad input for the trim figures
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Edges and the closing period
# ------------------------------------------------------------------------------

def test_rising_edge_is_interpolated():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.0, 1.8, 1.8, 0.0]
    assert measure.rising_edges(times, values, 0.9) == [1.5]


def test_falling_edge_is_not_a_rise():
    assert measure.rising_edges([0.0, 1.0, 2.0], [1.8, 0.0, 0.0], 0.9) == []


def test_closing_period_known_answer():
    # ticks at 1.0, 11.0, 21.5 and 31.7 ms, done at 11.3 ms
    times, (tick, done) = measure.read_columns(CASES / "trim_search.txt", 2)
    done_at, period = measure.closing_period(times, tick, done, 0.9)
    assert done_at == pytest.approx(11.3e-3, abs=1e-8)
    assert period == pytest.approx(10.0e-3, rel=1e-6)


def test_closing_period_needs_two_ticks_before_done():
    times, (tick, done) = measure.read_columns(CASES / "trim_closing_one_tick.txt", 2)
    with pytest.raises(measure.MeasureError, match="1 tick rises before done"):
        measure.closing_period(times, tick, done, 0.9)


def test_done_that_never_rose_fails():
    times, (tick, done) = measure.read_columns(CASES / "trim_search.txt", 2)
    with pytest.raises(measure.MeasureError, match="done never rose"):
        measure.closing_period(times, tick, [0.0] * len(done), 0.9)


def test_garbled_file_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_columns(CASES / "trim_search_garbled.txt", 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_columns(tmp_path / "absent.txt", 2)


def test_wrong_column_count_fails():
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_columns(CASES / "trim_search.txt", 1)


def test_non_finite_value_fails(tmp_path):
    path = tmp_path / "nan.txt"
    path.write_text(" 0 0 0 0\n 1e-3 nan 1e-3 0\n")
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.read_columns(path, 2)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(measure.MeasureError, match="0 rows"):
        measure.read_columns(path, 2)


# ------------------------------------------------------------------------------
# Handoffs within a period
# ------------------------------------------------------------------------------

def ring_enables(rises, stop=10.0):
    """Enables on a 0.5 s grid, each crossing 0.9 V 0.25 s before a listed rise."""
    times = [0.5 * step for step in range(int(stop / 0.5) + 1)]
    waves = []
    for edges in rises:
        waves.append([1.8 if any(edge <= time < edge + 0.5 for edge in edges) else 0.0
                      for time in times])
    return times, waves


def test_handoffs_known_answer():
    times, enables = ring_enables([[1.0, 6.0], [2.0, 7.0], [3.0, 8.0], [4.0, 9.0], [5.0]])
    counts = measure.handoffs(times, enables, 4.5, 9.5, 0.9)
    assert counts == [1, 1, 1, 1, 1]
    assert measure.check_handoffs(counts, "box") == [1, 1, 1, 1, 1]
    assert measure.handoffs(times, enables, 0.0, 9.8, 0.9) == [2, 2, 2, 2, 1]


def test_handoffs_count_the_start_not_the_end():
    times, enables = ring_enables([[2.0, 7.0]])
    assert measure.handoffs(times, enables, 1.75, 6.75, 0.9) == [1]
    assert measure.handoffs(times, enables, 2.25, 7.25, 0.9) == [1]


def test_lap_fails():
    times, enables = ring_enables([[1.0, 4.0, 9.0], [2.0], [3.0], [], [5.0]])
    counts = measure.handoffs(times, enables, 0.5, 9.8, 0.9)
    assert counts == [3, 1, 1, 0, 1]
    with pytest.raises(measure.MeasureError, match=r"supply_1v89: enable rises \[3, 1, 1, 0, 1\]"):
        measure.check_handoffs(counts, "supply_1v89")


def test_skipped_stage_fails():
    with pytest.raises(measure.MeasureError, match="one each"):
        measure.check_handoffs([1, 1, 0, 1, 1], "search")
    with pytest.raises(measure.MeasureError, match="one each"):
        measure.check_handoffs([1, 1, 2, 1, 1], "search")


def test_handoffs_missing_input_fails():
    times, enables = ring_enables([[1.0], [2.0]])
    with pytest.raises(measure.MeasureError, match="one each"):
        measure.check_handoffs([], "box_0c")
    with pytest.raises(measure.MeasureError, match="no enables"):
        measure.handoffs(times, [], 0.5, 4.0, 0.9)
    with pytest.raises(measure.MeasureError, match="not the period"):
        measure.handoffs(times, enables, 0.5, 12.0, 0.9)
    with pytest.raises(measure.MeasureError, match="before its start"):
        measure.handoffs(times, enables, 4.0, 0.5, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.handoffs(times, enables, math.nan, 4.0, 0.9)


# ------------------------------------------------------------------------------
# Period error
# ------------------------------------------------------------------------------

def test_error_is_a_magnitude():
    assert measure.period_error_pct(10.2e-3) == pytest.approx(2.0)
    assert measure.period_error_pct(9.8e-3) == pytest.approx(2.0)
    assert measure.period_signed_pct(10.2e-3) == pytest.approx(2.0)
    assert measure.period_signed_pct(9.8e-3) == pytest.approx(-2.0)


@pytest.mark.parametrize("period", [0.0, -10e-3, math.nan, math.inf, "10e-3", None, True])
def test_bad_period_fails(period):
    with pytest.raises(measure.MeasureError):
        measure.period_error_pct(period)


# ------------------------------------------------------------------------------
# Box drift and supply change
# ------------------------------------------------------------------------------

def test_drift_known_answer():
    periods = {0: 10.0e-3, 15: 10.05e-3, 27: 10.1e-3, 40: 10.2e-3, 55: 10.3e-3, 70: 10.5e-3}
    expected = 1e6 * 0.5e-3 / (10.1e-3 * 70)
    assert measure.drift_ppm_per_c(periods) == pytest.approx(expected, rel=1e-9)
    assert measure.drift_ppm_per_c(periods) == pytest.approx(707.21, abs=0.01)


def test_drift_takes_the_box_in_both_orders():
    rising = {0: 10.0e-3, 27: 10.1e-3, 70: 10.5e-3}
    falling = {0: 10.5e-3, 27: 10.1e-3, 70: 10.0e-3}
    peaked = {70: 10.0e-3, 27: 10.5e-3, 0: 10.1e-3}
    assert measure.drift_ppm_per_c(rising) == pytest.approx(measure.drift_ppm_per_c(falling))
    assert measure.drift_ppm_per_c(peaked) == pytest.approx(1e6 * 0.5e-3 / (10.5e-3 * 70))


def test_drift_needs_the_reference_and_the_span():
    with pytest.raises(measure.MeasureError, match="no period at 27"):
        measure.drift_ppm_per_c({0: 10e-3, 70: 10.1e-3})
    with pytest.raises(measure.MeasureError, match="do not cover"):
        measure.drift_ppm_per_c({0: 10e-3, 27: 10.1e-3, 55: 10.2e-3})
    with pytest.raises(measure.MeasureError):
        measure.drift_ppm_per_c({})
    with pytest.raises(measure.MeasureError):
        measure.drift_ppm_per_c({0: 10e-3, 27: "10e-3", 70: 10e-3})


def test_supply_change_known_answer_both_orders():
    rising = {1.71: 9.5e-3, 1.8: 10.0e-3, 1.89: 10.4e-3}
    falling = {1.71: 10.4e-3, 1.8: 10.0e-3, 1.89: 9.5e-3}
    assert measure.supply_change_pct(rising) == pytest.approx(9.0)
    assert measure.supply_change_pct(falling) == pytest.approx(9.0)


def test_supply_change_needs_nominal_and_two_points():
    with pytest.raises(measure.MeasureError, match="no period at 1.8"):
        measure.supply_change_pct({1.71: 9.5e-3, 1.89: 10.4e-3})
    with pytest.raises(measure.MeasureError, match="at least two"):
        measure.supply_change_pct({1.8: 10e-3})
    with pytest.raises(measure.MeasureError):
        measure.supply_change_pct({1.71: -9.5e-3, 1.8: 10e-3})


# ------------------------------------------------------------------------------
# TC choice
# ------------------------------------------------------------------------------

def test_flattest_tc_first_and_last():
    cold = [2.0, 3.0, 4.0]
    assert measure.flattest_tc(cold, [2.1, 3.6, 5.0])[0] == 0
    assert measure.flattest_tc(cold, [3.0, 3.6, 4.1])[0] == 2


def test_flattest_tc_uses_the_magnitude():
    code, slope = measure.flattest_tc([2.0, 2.0, 2.0], [2.4, 1.9, 2.2])
    assert code == 1
    assert slope == pytest.approx(0.1 / 1.95)


def test_flattest_tc_skips_codes_that_never_tripped():
    assert measure.flattest_tc([2.0, None, 2.0], [2.5, 2.0, 2.2])[0] == 2
    with pytest.raises(measure.MeasureError, match="no TC code"):
        measure.flattest_tc([None, None], [2.0, None])
    with pytest.raises(measure.MeasureError):
        measure.flattest_tc([2.0, 2.0], [2.0])
    with pytest.raises(measure.MeasureError):
        measure.flattest_tc([], [])


# ------------------------------------------------------------------------------
# Charge per cycle
# ------------------------------------------------------------------------------

def test_charge_known_answer():
    cap = measure.capacitance(10e3, 2 * math.pi * 10e3 * 2e-12)
    assert cap == pytest.approx(2e-12)
    assert measure.charge_fc(cap, 0.8) == pytest.approx(1600.0)


def test_charge_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.capacitance(0, 1e-7)
    with pytest.raises(measure.MeasureError):
        measure.charge_fc(-2e-12, 0.8)
    with pytest.raises(measure.MeasureError):
        measure.charge_fc(2e-12, math.nan)
