# ==============================================================================
# test_trim.py    Range step and TC settling of the trim bench
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import trim  # noqa: E402


def stand_in(monkeypatch, periods_ms, tc_codes=None):
    """One-stage charge times from a table of ring periods by (tc, range)."""
    calls = []

    def stage_times(bench, name, temp, code_list):
        calls.append(name)
        times = []
        for codes in code_list:
            period = periods_ms[codes["tc"]][codes["rng"]]
            times.append(None if period is None else period * 1e-3 / trim.STAGES)
        return times

    def tc_sweep(bench, rng_code):
        return tc_codes[rng_code], 0.5, {}

    monkeypatch.setattr(trim, "stage_times", stage_times)
    if tc_codes is not None:
        monkeypatch.setattr(trim, "tc_sweep", tc_sweep)
    return calls


def test_range_step_known_answers(monkeypatch):
    # sf-like, tt-like and fs-like ladders, ms at fc 127
    stand_in(monkeypatch, {0: [22.3, 7.0, 3.8, 2.5, 1.6, 1.1, 0.73, 0.5]})
    assert trim.range_step(None, 0) == 0
    stand_in(monkeypatch, {0: [177, 45.6, 29.3, 16.8, 9.2, 5.6, 3.4, 2.2]})
    assert trim.range_step(None, 0) == 3
    stand_in(monkeypatch, {0: [900, 400, 250, 129, 61, 31, 17.7, 9.0]})
    assert trim.range_step(None, 0) == 6


def test_range_step_threshold_at_11_ms(monkeypatch):
    stand_in(monkeypatch, {0: [40, 30, 20, 11.01, 10.99, 5, 3, 2]})
    assert trim.range_step(None, 0) == 3


def test_stage_that_never_trips_reads_as_slow(monkeypatch):
    calls = stand_in(monkeypatch, {0: [None] * 8})
    assert trim.range_step(None, 0) == 7
    assert len(calls) == 3


def test_settle_stops_when_the_range_holds(monkeypatch):
    periods = {0: [177, 45.6, 29.3, 16.8, 9.2, 5.6, 3.4, 2.2],
               5: [120, 30, 20, 10.5, 6, 4, 2, 1.5]}
    stand_in(monkeypatch, periods, tc_codes={3: 5, 2: 5})
    swept, tc_code, _, _ = trim.settle_range(None)
    assert (swept, tc_code) == (2, 5)


def test_settle_that_swings_fails(monkeypatch):
    periods = {0: [177, 45.6, 29.3, 16.8, 9.2, 5.6, 3.4, 2.2],
               9: [177, 45.6, 8, 8, 8, 5.6, 3.4, 2.2]}
    stand_in(monkeypatch, periods, tc_codes={3: 9, 1: 0})
    with pytest.raises(trim.BenchError, match="did not settle"):
        trim.settle_range(None)


# ------------------------------------------------------------------------------
# Newton cut-backs in a run's log
# ------------------------------------------------------------------------------

STOPPED = ("18: condition met: stop  when v(done) > 0.9\n"
           "doAnalyses: Too many iterations without convergence\n\n"
           "tran simulation interrupted\n")
ABORTED = ("doAnalyses: Too many iterations without convergence\n"
           "tran simulation(s) aborted\n")


def test_cut_back_at_a_stop_passes():
    trim.check_cut_backs("Circuit: ring\n" + STOPPED + "Note: done\n", "here")


def test_cut_back_without_a_stop_fails_in_either_order():
    with pytest.raises(trim.BenchError, match="outside a stop"):
        trim.check_cut_backs(STOPPED + ABORTED, "here")
    with pytest.raises(trim.BenchError, match="outside a stop"):
        trim.check_cut_backs(ABORTED + STOPPED, "here")
