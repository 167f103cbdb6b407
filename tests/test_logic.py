# ==============================================================================
# test_logic.py    Parameter scaling, results and reset counts
# ==============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

PARAMS = ("# generated\n"
          "i_native 2.5e-10   # per unit\n"
          "c_unit   2.5e-14\n"
          "\n"
          "i_pmos   1.0e-12\n")

GOOD_RUN  = "run = 1 done = 1 fail = 0 rng = 011 fc = 1001110 closing = 99 period_us = 9909.9"
GOOD_RESET = "\n".join(f"reset at = {point} rng = 100 fc = 1111111 done = 0 fail = 0"
                       for point in logic.RESET_POINTS)


def result(period_us=10_000.0, done="1", fail="0", rng="011", fc="1001110"):
    return logic.Result(1, done, fail, rng, fc, "100", period_us)


# ------------------------------------------------------------------------------
# Parameter scaling
# ------------------------------------------------------------------------------

def test_only_currents_are_scaled():
    scaled = dict(line.split() for line in logic.scale_currents(PARAMS, 2.0).splitlines()
                  if line.split() and not line.startswith("#"))
    assert float(scaled["i_native"]) == pytest.approx(5.0e-10)
    assert float(scaled["i_pmos"]) == pytest.approx(2.0e-12)
    assert float(scaled["c_unit"]) == pytest.approx(2.5e-14)


def test_scaled_file_keeps_its_comments():
    assert logic.scale_currents(PARAMS, 0.5).startswith("# generated\n")


def test_garbled_parameter_fails():
    with pytest.raises(logic.BenchError, match="no number"):
        logic.scale_currents(PARAMS.replace("2.5e-14", "2.5e-1x"), 1.0)


def test_parameter_without_value_fails():
    with pytest.raises(logic.BenchError, match="not a name and a value"):
        logic.scale_currents("i_native\n", 1.0)


def test_file_without_currents_fails():
    with pytest.raises(logic.BenchError, match="no current"):
        logic.scale_currents("c_unit 2.5e-14\n", 1.0)


# ------------------------------------------------------------------------------
# Landing scale
# ------------------------------------------------------------------------------

HALVING = {code: 32_000.0 / 2 ** code for code in range(8)}


def test_landing_scale_known_answer():
    # 16 and 8 ms bracket rng 1; their geometric mean is 11.31 ms
    assert logic.landing_scale(HALVING, 1) == pytest.approx(math.sqrt(16_000 * 8_000) / 11_000)


def test_top_range_uses_the_step_below():
    assert logic.landing_scale(HALVING, 7) == pytest.approx(250.0 / math.sqrt(2) / 11_000)


def test_period_rising_with_range_fails():
    periods = dict(HALVING)
    periods[4], periods[5] = periods[5], periods[4]
    with pytest.raises(logic.BenchError, match="does not fall"):
        logic.landing_scale(periods, 2)


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def test_trim_within_four_percent_passes():
    assert logic.judge(result(10_390.0), "trim")[0]
    assert logic.judge(result(9_610.0), "trim")[0]


@pytest.mark.parametrize("period_us", [10_410.0, 9_590.0, 5_000.0, 20_000.0])
def test_trim_outside_four_percent_misses(period_us):
    passed, text = logic.judge(result(period_us), "trim")
    assert not passed
    assert "over 4%" in text


def test_error_figure_known_answer():
    assert logic.error_pct(10_250.0) == pytest.approx(2.5)
    assert logic.error_pct(9_750.0) == pytest.approx(2.5)


def test_trim_with_fail_misses():
    assert not logic.judge(result(fail="1"), "trim")[0]


def test_unknown_fail_misses():
    assert not logic.judge(result(fail="x"), "trim")[0]
    assert not logic.judge(result(fail="x"), "stall")[0]


def test_stall_expects_fail():
    assert logic.judge(result(25_500.0, fail="1"), "stall")[0]
    assert not logic.judge(result(fail="0"), "stall")[0]


def test_wrong_landing_misses():
    passed, text = logic.judge(result(rng="010"), "trim", landing=3)
    assert not passed
    assert "landed at rng 2, 3 expected" in text


# ------------------------------------------------------------------------------
# Testbench output
# ------------------------------------------------------------------------------

def test_result_line_parses():
    results, held, timed_out = logic.parse_results(GOOD_RUN + "\n", 1)
    assert (results[0].rng, results[0].fc, results[0].period_us) == ("011", "1001110", 9909.9)
    assert (held, timed_out) == ([], False)


def test_unknown_outputs_parse_for_judging():
    results, _, _ = logic.parse_results(GOOD_RUN.replace("fail = 0", "fail = x") + "\n", 1)
    assert results[0].fail == "x"


def test_missing_result_fails():
    with pytest.raises(logic.BenchError, match="0 results, 1 expected"):
        logic.parse_results("held done = 1 fail = 0\n", 1)


def test_garbled_result_fails():
    with pytest.raises(logic.BenchError, match="garbled result"):
        logic.parse_results(GOOD_RUN.replace("fc = 1001110", "fc = 10011") + "\n", 1)


def test_timeout_is_read():
    _, _, timed_out = logic.parse_results("timeout in mode search\n", 1)
    assert timed_out


def test_sweep_missing_range_fails():
    text = "sweep rng = 6 fc = 127 period_us = 636.0\n"
    with pytest.raises(logic.BenchError, match="sweep gave ranges"):
        logic.parse_sweep(text, [6, 7])


# ------------------------------------------------------------------------------
# Reset unknowns
# ------------------------------------------------------------------------------

def test_known_resets_count_nothing():
    assert logic.count_reset_unknowns(GOOD_RESET)[0] == 0


def test_unknown_bits_counted_on_every_output():
    text = GOOD_RESET.replace("reset at = fine held rng = 100 fc = 1111111 done = 0 fail = 0",
                              "reset at = fine held rng = 1x0 fc = 11zx111 done = 0 fail = x")
    assert logic.count_reset_unknowns(text)[0] == 4


def test_unknowns_added_over_resets():
    text = GOOD_RESET.replace("start released rng = 100 fc = 1111111 done = 0",
                              "start released rng = 100 fc = 1111111 done = x")
    text = text.replace("range held rng = 100", "range held rng = xxx")
    assert logic.count_reset_unknowns(text)[0] == 4


def test_missing_reset_point_fails():
    text = "\n".join(line for line in GOOD_RESET.splitlines() if "range released" not in line)
    with pytest.raises(logic.BenchError, match="no reset line at range released"):
        logic.count_reset_unknowns(text)


def test_garbled_reset_line_fails():
    with pytest.raises(logic.BenchError, match="garbled reset"):
        logic.count_reset_unknowns(GOOD_RESET.replace("fc = 1111111 done = 0 fail = 0", "fc = 1111111 done = 0", 1))


def test_empty_reset_output_fails():
    with pytest.raises(logic.BenchError, match="no reset line"):
        logic.count_reset_unknowns("")
