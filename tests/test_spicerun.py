# ==============================================================================
# test_spicerun.py    Reading figures from ngspice logs
# ==============================================================================

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun  # noqa: E402

LOG = (Path(__file__).resolve().parent / "cases" / "spicerun_unit.log").read_text()


def test_known_value():
    assert spicerun.printed(LOG, "trip_v_1800mv") == pytest.approx(0.71766)


def test_last_print_wins():
    assert spicerun.printed(LOG, "stage_time") == pytest.approx(1.30e-3)


def test_negative_value_keeps_sign():
    assert spicerun.printed(LOG, "i_tc0_27c_0pct") == pytest.approx(-2.3764e-8)


def test_name_is_not_a_prefix_match():
    with pytest.raises(spicerun.RunError):
        spicerun.printed(LOG, "trip_v_18")


def test_missing_figure_fails():
    with pytest.raises(spicerun.RunError):
        spicerun.printed(LOG, "trip_v_70c")


def test_garbled_figure_fails():
    with pytest.raises(spicerun.RunError):
        spicerun.printed(LOG, "trip_v_0c")


def test_failure_line_is_caught():
    assert spicerun.FAILURE.search("Error: measure trip_v_0c failed!")
    assert spicerun.FAILURE.search("doAnalyses: TRAN:  Timestep too small")
    assert not spicerun.FAILURE.search("doAnalyses: pause requested")


def test_failure_line_after_blank_line():
    text = "tick1 = 4e-3\n\n \nError: measure  tick2  when(WHEN) : out of interval\n"
    failure = spicerun.FAILURE.search(text)
    assert spicerun.failure_line(text, failure) == "Error: measure  tick2  when(WHEN) : out of interval"


# ------------------------------------------------------------------------------
# Cut-backs at a stop
# ------------------------------------------------------------------------------

STOPPED = ("3 : condition met: stop  when v(trip0) > 0.855\n"
           "doAnalyses: Too many iterations without convergence\n\n"
           "tran simulation interrupted\nrelease_0 = 2.0e-05\n")
FAILED = "doAnalyses: Too many iterations without convergence\n\ntran simulation(s) aborted\n"


def test_cut_back_at_a_stop_passes_where_stops_are_declared():
    spicerun.check_log(STOPPED, "deck.log", stops=True)


def test_cut_back_at_a_stop_fails_otherwise():
    with pytest.raises(spicerun.RunError, match="Too many iterations"):
        spicerun.check_log(STOPPED, "deck.log")


def test_cut_back_without_a_stop_fails():
    with pytest.raises(spicerun.RunError):
        spicerun.check_log(FAILED, "deck.log", stops=True)
    with pytest.raises(spicerun.RunError, match="outside a stop"):
        spicerun.check_log(STOPPED + "doAnalyses: Too many iterations without convergence\n", "deck.log",
                           benign="aborted", stops=True)


# ------------------------------------------------------------------------------
# Command bench entry
# ------------------------------------------------------------------------------

def bench_environment(monkeypatch, tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def test_bench_main_prints_its_figures(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)
    assert spicerun.bench_main("unit", lambda folder, header, netlist, vdd: {"trip_v": vdd / 4}, ()) == 0
    assert capsys.readouterr().out == "trip_v = 0.45\n"


def test_bench_main_fails_on_a_bench_error(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path)

    def broken(*_):
        raise ValueError("no trip edge")

    assert spicerun.bench_main("unit", broken, (ValueError,)) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "unit: no trip edge" in captured.err


def test_bench_main_fails_without_its_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert spicerun.bench_main("array", lambda *_: {"span": 12.0}, ()) == 1
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Simulations at once
# ------------------------------------------------------------------------------

def test_one_simulation_by_default(monkeypatch):
    monkeypatch.delenv("BENCH_SIMULATIONS", raising=False)
    assert spicerun.simulations() == 1


def test_simulations_up_to_the_cores(monkeypatch):
    cores = len(os.sched_getaffinity(0))
    monkeypatch.setenv("BENCH_SIMULATIONS", str(cores))
    assert spicerun.simulations() == cores


@pytest.mark.parametrize("text", ["0", "-2", "two", "1.5", ""])
def test_garbled_simulations_fail(monkeypatch, text):
    monkeypatch.setenv("BENCH_SIMULATIONS", text)
    with pytest.raises(spicerun.RunError):
        spicerun.simulations()


def test_more_simulations_than_cores_fail(monkeypatch):
    monkeypatch.setenv("BENCH_SIMULATIONS", str(len(os.sched_getaffinity(0)) + 1))
    with pytest.raises(spicerun.RunError):
        spicerun.simulations()
