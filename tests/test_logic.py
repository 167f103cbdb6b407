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

GOOD_RUN   = ("run = 1 done = 1 fail = 0 rng = 011 fc = 1001110 closing = 99 period_us = 9909.9 "
              "periods = 12 quiet_us = 287.5")
GOOD_RESET = "\n".join(f"reset at = {point} rng = 100 fc = 1111111 loaded = 1001111111 done = 0 fail = 0"
                        for point in logic.RESET_POINTS)
GOOD_CROSS = "cross kept = 1\ncross offset_ns = -1000.0\n"


def result(period_us=10_000.0, done="1", fail="0", rng="011", fc="1001110", periods=12, quiet_us=250.0):
    return logic.Result(1, done, fail, rng, fc, "100", period_us, periods, quiet_us)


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
    assert (results[0].periods, results[0].quiet_us) == (12, 287.5)
    assert (held, timed_out) == ([], False)


@pytest.mark.parametrize("cut", [" periods = 12", " quiet_us = 287.5", "periods = 12 "])
def test_result_without_period_count_or_quiet_time_fails(cut):
    with pytest.raises(logic.BenchError, match="garbled result"):
        logic.parse_results(GOOD_RUN.replace(cut, "") + "\n", 1)


def test_unknown_period_count_fails():
    with pytest.raises(logic.BenchError, match="garbled result"):
        logic.parse_results(GOOD_RUN.replace("periods = 12", "periods = x") + "\n", 1)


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
    text = GOOD_RESET.replace("reset at = fine held rng = 100 fc = 1111111 loaded = 1001111111 done = 0 fail = 0",
                              "reset at = fine held rng = 1x0 fc = 11zx111 loaded = 1001111111 done = 0 fail = x")
    assert logic.count_reset_unknowns(text)[0] == 4


def test_unknown_code_register_counted():
    text = GOOD_RESET.replace("range ticked rng = 100 fc = 1111111 loaded = 1001111111",
                              "range ticked rng = 100 fc = 1111111 loaded = xxx1111111")
    assert logic.count_reset_unknowns(text)[0] == 3


def test_reset_line_without_code_register_fails():
    with pytest.raises(logic.BenchError, match="garbled reset"):
        logic.count_reset_unknowns(GOOD_RESET.replace(" loaded = 1001111111", "", 1))


def test_unknowns_added_over_resets():
    text = GOOD_RESET.replace("start released rng = 100 fc = 1111111 loaded = 1001111111 done = 0",
                              "start released rng = 100 fc = 1111111 loaded = 1001111111 done = x")
    text = text.replace("range held rng = 100", "range held rng = xxx")
    assert logic.count_reset_unknowns(text)[0] == 4


def test_missing_reset_point_fails():
    text = "\n".join(line for line in GOOD_RESET.splitlines() if "range released" not in line)
    with pytest.raises(logic.BenchError, match="no reset line at range released"):
        logic.count_reset_unknowns(text)


def test_missing_reset_after_tick_fails():
    text = "\n".join(line for line in GOOD_RESET.splitlines() if "fine ticked" not in line)
    with pytest.raises(logic.BenchError, match="no reset line at fine ticked"):
        logic.count_reset_unknowns(text)


def test_garbled_reset_line_fails():
    with pytest.raises(logic.BenchError, match="garbled reset"):
        logic.count_reset_unknowns(GOOD_RESET.replace("done = 0 fail = 0", "done = 0", 1))


def test_empty_reset_output_fails():
    with pytest.raises(logic.BenchError, match="no reset line"):
        logic.count_reset_unknowns("")


# ------------------------------------------------------------------------------
# Period count and stall limits
# ------------------------------------------------------------------------------

def test_twelve_periods_pass():
    assert logic.judge(result(periods=12), "trim")[0]


def test_thirteen_periods_miss():
    passed, text = logic.judge(result(periods=13), "trim")
    assert not passed
    assert "13 periods, at most 12" in text


def test_period_count_judged_on_a_stall_too():
    assert not logic.judge(result(fail="1", periods=13), "stall")[0]


def test_period_count_printed_beside_result():
    assert "11 periods" in logic.judge(result(periods=11), "trim")[1]


@pytest.mark.parametrize("limit, bound_us", [("fine", 100_000.0), ("range", 6_553_500.0)])
def test_stall_within_its_limit_passes(limit, bound_us):
    passed, text = logic.judge(result(fail="1", quiet_us=bound_us + 250.0), "stall", limit=limit)
    assert passed
    assert f"after {(bound_us + 250.0) / 1000:.1f} ms" in text


@pytest.mark.parametrize("limit, bound_us", [("fine", 100_000.0), ("range", 6_553_500.0)])
@pytest.mark.parametrize("shift_us", [-100.0, 500.0])
def test_stall_before_or_well_after_its_limit_misses(limit, bound_us, shift_us):
    assert not logic.judge(result(fail="1", quiet_us=bound_us + shift_us), "stall", limit=limit)[0]


def test_range_stall_at_the_fine_limit_misses():
    # a range trial cut at 100 ms is the fault that rejects slow parts
    assert not logic.judge(result(fail="1", quiet_us=100_250.0), "stall", limit="range")[0]


def test_fine_stall_at_the_range_limit_misses():
    assert not logic.judge(result(fail="1", quiet_us=6_553_750.0), "stall", limit="fine")[0]


# ------------------------------------------------------------------------------
# Ideal rings and the exact code
# ------------------------------------------------------------------------------

def test_ring_period_known_answer():
    ring = logic.Ring(10_000.0, 3, 2.0)
    assert ring.period(3, 127) == 10_000.0
    assert ring.period(4, 127) == pytest.approx(5_000.0)
    assert ring.period(2, 127) == pytest.approx(20_000.0)
    assert ring.period(3, 64) == pytest.approx(10_000.0 * 75.3 / 138.3)


def test_fine_trial_ring_sets_the_fc64_trial():
    ring = logic.fine_trial_ring(10_250.0)
    assert ring.period(3, 64) == pytest.approx(10_250.0)
    assert ring.start_us == logic.RING_START_US


def test_phases_spread_over_one_reference_cycle():
    starts = [logic.fine_trial_ring(10_050.0, phase=phase).start_us for phase in range(logic.PHASES)]
    assert starts[1] - starts[0] == pytest.approx(5.0)
    assert starts[-1] - starts[0] == pytest.approx(95.0)


@pytest.mark.parametrize("period_us, fc", [(10_050.0, 63), (10_150.0, 62), (10_250.0, 62), (10_350.0, 61)])
def test_exact_code_of_trial_periods(period_us, fc):
    # P(3, fc) = P(3, 64) (11.3 + fc) / 75.3, the largest fc at 10 ms or less
    assert logic.exact_code(logic.fine_trial_ring(period_us).period) == (3, fc)


def test_exact_code_keeps_range_at_exactly_11_ms():
    # 11 ms at rng 7 and fc 127 keeps rng 7; fc 114 is 9.95 ms, fc 115 10.03 ms
    assert logic.exact_code(logic.Ring(11_000.0, 7, 2.0).period) == (7, 114)


def test_exact_code_drops_range_just_under_11_ms():
    # rng 6 reads 21.998 ms at fc 127, and fc 51 is 9.98 ms
    assert logic.exact_code(logic.Ring(10_999.0, 7, 2.0).period) == (6, 51)


def test_exact_code_of_slowest_part():
    # 119 ms at fc 127 is 9.72 ms at fc 0 and 10.58 ms at fc 1
    assert logic.exact_code(logic.Ring(119_000.0, 7, 2.9).period) == (7, 0)


def test_exact_code_follows_a_doubled_period():
    ring = logic.fine_trial_ring(10_050.0)
    doubled = logic.exact_code(lambda rng, fc: 2 * ring.period(rng, fc))
    assert doubled == (4, 63)


@pytest.mark.parametrize("kept, code", [(True, (3, 64)), (False, (3, 61))])
def test_exact_code_with_a_forced_fine_trial(kept, code):
    ring = logic.fine_trial_ring(10_300.0)
    assert logic.exact_code(ring.period, {("fine", 3, 64): kept}) == code


@pytest.mark.parametrize("kept, code", [(True, (4, 111)), (False, (3, 49))])
def test_exact_code_with_a_forced_range_trial(kept, code):
    ring = logic.Ring(11_300.0, 4, 2.0)
    assert logic.exact_code(ring.period, {("range", 4): kept}) == code


@pytest.mark.parametrize("first, second, near", [((3, 63), (3, 62), True), ((3, 64), (3, 62), False),
                                                 ((2, 63), (3, 63), False), ((3, 63), (3, 63), True)])
def test_within_one_code_in_both_orders(first, second, near):
    assert logic.within_one_code(first, second) == near
    assert logic.within_one_code(second, first) == near


def test_trim_one_code_from_exact_passes():
    passed, text = logic.judge(result(rng="011", fc="0111111"), "trim", exact=(3, 62))
    assert passed
    assert "(exact rng 3 fc 62)" in text


def test_trim_two_codes_from_exact_misses():
    passed, text = logic.judge(result(rng="011", fc="1000000"), "trim", exact=(3, 62))
    assert not passed
    assert "more than one code" in text


def test_trim_at_another_range_than_exact_misses():
    assert not logic.judge(result(rng="010", fc="0111110"), "trim", exact=(3, 62))[0]


def test_trim_with_unknown_code_misses_exact():
    assert not logic.judge(result(rng="011", fc="01111x0"), "trim", exact=(3, 62))[0]


def test_ideal_ring_plusargs():
    arguments = logic.Ring(11_000.0, 7, 2.9).plusargs()
    assert arguments["ring"] == "ideal"
    assert (float(arguments["ring_period_us"]), arguments["ring_range"]) == (11_000.0, 7)
    assert float(arguments["ring_step"]) == 2.9


def test_case_list_holds_every_new_group():
    names = [case.name for case in logic.cases()]
    assert len(names) == len(set(names))
    assert sum(name.startswith("trial_") for name in names) == 4 * logic.PHASES
    assert sum(name.startswith("cross_") for name in names) == 4
    assert sum(name.startswith("slow_rng7") for name in names) == 8
    assert sum(name.startswith("slow_rng6") for name in names) == 4


# ------------------------------------------------------------------------------
# Threshold crossing
# ------------------------------------------------------------------------------

def test_crossing_lines_parse():
    assert logic.parse_cross(GOOD_CROSS) == ("1", -1000.0)


def test_no_crossing_lines_read_as_none():
    assert logic.parse_cross(GOOD_RUN + "\n") is None


def test_half_a_crossing_report_fails():
    with pytest.raises(logic.BenchError, match="half a crossing"):
        logic.parse_cross("cross kept = 1\n")


def test_garbled_crossing_line_fails():
    with pytest.raises(logic.BenchError, match="garbled or repeated"):
        logic.parse_cross(GOOD_CROSS.replace("-1000.0", "-1e3"))


def test_repeated_crossing_line_fails():
    with pytest.raises(logic.BenchError, match="garbled or repeated"):
        logic.parse_cross(GOOD_CROSS + "cross kept = 0\n")


@pytest.mark.parametrize("kind, direction, kept, offset, rng, fc", [
    ("fine", "before", "1", -1000.0, "011", "1000000"),
    ("fine", "after", "0", 1000.0, "011", "0111101"),
    ("range", "before", "0", -1000.0, "011", "0110001"),
    ("range", "after", "1", 1000.0, "100", "1101111"),
])
def test_crossing_with_expected_decision_passes(kind, direction, kept, offset, rng, fc):
    passed, text = logic.judge_cross((kept, offset), (kind, direction), result(rng=rng, fc=fc))
    assert passed, text
    assert f"1.0 us {direction} the flag change" in text


def test_crossing_on_the_wrong_side_misses():
    passed, text = logic.judge_cross(("1", 1000.0), ("fine", "before"), result(fc="1000000"))
    assert not passed
    assert "before it by under one cycle" in text


def test_crossing_a_whole_cycle_away_misses():
    assert not logic.judge_cross(("1", -100_000.0), ("fine", "before"), result(fc="1000000"))[0]


@pytest.mark.parametrize("kind, direction, kept", [("fine", "before", "0"), ("fine", "after", "1"),
                                                   ("range", "before", "1"), ("range", "after", "0"),
                                                   ("fine", "before", "x")])
def test_crossing_with_the_other_decision_misses(kind, direction, kept):
    offset = -1000.0 if direction == "before" else 1000.0
    passed, text = logic.judge_cross((kept, offset), (kind, direction), result(rng="100", fc="1000000"))
    assert not passed
    assert "bit loaded as" in text


def test_final_code_without_the_loaded_bit_misses():
    passed, text = logic.judge_cross(("1", -1000.0), ("fine", "before"), result(fc="0111111"))
    assert not passed
    assert "does not carry" in text


def test_unknown_final_code_misses_crossing():
    assert not logic.judge_cross(("1", -1000.0), ("fine", "before"), result(fc="1x00000"))[0]


def test_missing_crossing_misses():
    passed, text = logic.judge_cross(None, ("range", "after"), result())
    assert not passed
    assert "no tick was forced" in text
