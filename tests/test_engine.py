# ==============================================================================
# test_engine.py    Trim engine against fixed, stalled and code-following rings
# ==============================================================================

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ENGINE = ROOT / "rtl" / "trim_engine.sv"
BENCH = ROOT / "tests" / "cases" / "engine_tick.sv"

TARGET_US         = 10_000.0
TOLERANCE         = 0.04
CLOSING_COUNTS    = range(96, 105)
LANDING_PERIOD_US = 11_000.0
MAX_TICKS         = 12

# stall limits in reference cycles of 100 us, from the synchronised tick up
# to three cycles after the last tick, and done one edge later
FINE_LIMIT_US     = 1_000 * 100.0
RANGE_LIMIT_US    = 65_535 * 100.0
LIMIT_ALLOWANCE   = 400.0

RESET   = re.compile(r"^reset done = ([01]) fail = ([01])$", re.M)
HELD    = re.compile(r"^held done = ([01]) fail = ([01])$", re.M)
BETWEEN = re.compile(r"^between done = ([01]) fail = ([01]) rng = ([01]{3}) fc = ([01]{7})$")
RESULT  = re.compile(r"run = (\d+) done = ([01]) rng = (\d+) fc = (\d+) fail = ([01]) "
                     r"closing = (\d+) period_us = (\d+\.\d) ticks = (\d+) quiet_us = (\d+\.\d)")


@dataclass
class Search:
    done: int
    rng: int
    fc: int
    fail: int
    closing: int
    period_us: float
    ticks: int
    quiet_us: float


@dataclass
class Bench:
    reset: tuple
    held: list
    searches: list
    between: tuple = None


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def parse(text, runs=1):
    """The bench's reset, hold and result lines; a short or garbled output raises."""
    if re.search(r"^timeout", text, re.M):
        raise AssertionError(f"done never rose: {text!r}")
    reset = RESET.search(text)
    if not reset:
        raise AssertionError(f"no reset line from the engine bench: {text!r}")
    results = [RESULT.fullmatch(line) for line in text.splitlines() if line.startswith("run")]
    if len(results) != runs:
        raise AssertionError(f"no result from the engine bench: {text!r}")
    if not all(results) or [int(found.group(1)) for found in results] != list(range(1, runs + 1)):
        raise AssertionError(f"garbled result from the engine bench: {text!r}")

    searches = [Search(*(int(value) for value in found.groups()[1:6]),
                       float(found.group(7)), int(found.group(8)), float(found.group(9))) for found in results]
    held = [(int(done), int(fail)) for done, fail in HELD.findall(text)]
    between = None
    lines = [line for line in text.splitlines() if line.startswith("between")]
    if lines:
        found = BETWEEN.fullmatch(lines[0])
        if len(lines) > 1 or not found:
            raise AssertionError(f"garbled reset line from the engine bench: {lines!r}")
        between = (int(found.group(1)), int(found.group(2)), int(found.group(3), 2), int(found.group(4), 2))
    return Bench((int(reset.group(1)), int(reset.group(2))), held, searches, between)


def run(folder, period_us, engine=ENGINE, runs=1, **parameters):
    binary = folder / "engine_tick.vvp"
    values = {"PERIOD_US": period_us, "RUNS": runs}
    values.update({name.upper(): value for name, value in parameters.items()})
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    *(f"-Pengine_tick.{name}={value}" for name, value in values.items()),
                    str(engine), str(BENCH)], check=True, capture_output=True, text=True)
    text = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    bench = parse(text, runs)
    assert bench.reset == (0, 0), f"done and fail after reset: {bench.reset}"
    return bench


def search(folder, period_us, **parameters):
    return run(folder, period_us, **parameters).searches[0]


def ring_period_us(base_us, step, rng, fc):
    return base_us * (8 + fc) / 135 / step ** rng


# ------------------------------------------------------------------------------
# Fixed rings
# ------------------------------------------------------------------------------

def test_fast_ring_with_short_ticks_reads_as_fast(tmp_path):
    # 60 us pulses between 100 us reference edges: a level sampler sees none
    found = search(tmp_path, 400.0, high_fraction=0.15)
    assert (found.rng, found.fc) == (0, 127)
    # fail rises: no code brings a 0.4 ms ring near 100 counts
    assert found.closing < 96
    assert (found.done, found.fail) == (1, 1)


def test_slow_ring_reads_as_slow(tmp_path):
    found = search(tmp_path, 30000.0)
    assert (found.rng, found.fc) == (7, 0)
    # fail rises: the closing period counts 300 cycles, and no fine trial
    # comes near the 100 ms stall limit
    assert found.closing == 300
    assert (found.done, found.fail) == (1, 1)


def test_ring_between_thresholds_reads_as_fast_range_and_slow_fine(tmp_path):
    # 10.5 ms: under the range step's 11 ms, over the fine step's 10 ms
    found = search(tmp_path, 10500.0)
    assert (found.rng, found.fc) == (0, 0)
    # fail rises: a closing count of 105 is one over the window
    assert found.closing == 105
    assert (found.done, found.fail) == (1, 1)


def test_ring_on_target_takes_every_period(tmp_path):
    # The first tick after start loads rng 4 and fc 127, then ten trials and
    # the closing period take a tick each. A 10.0 ms fine trial is kept.
    found = search(tmp_path, 10000.0)
    assert (found.rng, found.fc) == (0, 127)
    assert found.closing == 100
    assert (found.done, found.fail) == (1, 0)
    assert found.ticks == MAX_TICKS


def test_missing_engine_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        run(tmp_path, 400.0, engine=tmp_path / "absent.sv")


# ------------------------------------------------------------------------------
# Rings whose period follows the codes
# ------------------------------------------------------------------------------

def landing_base_us(landing, step):
    """Period at rng 0 and fc 127 that lands at the given range.

    A ring lands at the highest range whose period at fc 127 is still 11 ms
    or more. The base is put midway, on a log scale, between the bases that
    land at this range and at the next.
    """
    return LANDING_PERIOD_US * step ** (landing + 0.5)


@pytest.mark.parametrize("step", [1.4, 2.0, 2.9])
@pytest.mark.parametrize("landing", [0, 3, 6, 7])
def test_ring_following_codes_lands_and_closes_in_window(tmp_path, landing, step):
    base_us = landing_base_us(landing, step)
    found = search(tmp_path, base_us, follow_codes=1, range_step=step)
    assert found.rng == landing
    assert (found.done, found.fail) == (1, 0)
    assert found.closing in CLOSING_COUNTS
    assert abs(found.period_us - TARGET_US) <= TOLERANCE * TARGET_US
    assert found.period_us == pytest.approx(ring_period_us(base_us, step, found.rng, found.fc), abs=0.1)
    assert abs(found.closing - found.period_us / 100.0) <= 1.0
    # A trial shorter than the capture's handshake (about six reference
    # cycles) lets the ring tick again before the last tick was seen, as
    # rng 4 does at 0.27 ms for landing 0 at step 2.9.
    if ring_period_us(base_us, step, 4, 127) >= 600.0:
        assert found.ticks <= MAX_TICKS


def test_rng7_part_with_long_range_trial_trims(tmp_path):
    # P(7, 127) of 119 ms at step 2.9: the rng 4 trial lasts 2.9 s, far past
    # the 100 ms fine limit and within the 6.55 s range limit
    base_us = 119_000.0 * 2.9 ** 7
    found = search(tmp_path, base_us, follow_codes=1, range_step=2.9)
    assert found.rng == 7
    assert (found.done, found.fail) == (1, 0)
    assert found.closing in CLOSING_COUNTS
    assert found.ticks <= MAX_TICKS


# ------------------------------------------------------------------------------
# Stalled rings
# ------------------------------------------------------------------------------
# A ring at step 2.0 that lands at rng 3. Tick 1 loads the rng 4 trial,
# ticks 2 and 3 the other range trials, ticks 4 to 10 the fine trials,
# tick 11 the closing period, and tick 12 ends it.

STALL_BASE_US = landing_base_us(3, 2.0)
STALL_RING = {"follow_codes": 1, "range_step": 2.0}


def test_ring_stopped_in_range_step_fails_at_range_limit(tmp_path):
    found = search(tmp_path, STALL_BASE_US, stop_tick=2, **STALL_RING)
    assert (found.rng, found.fc) == (4, 127)
    assert found.closing == 65_535
    assert (found.done, found.fail) == (1, 1)
    assert RANGE_LIMIT_US <= found.quiet_us <= RANGE_LIMIT_US + LIMIT_ALLOWANCE


def test_ring_stopped_in_fine_search_fails_at_fine_limit(tmp_path):
    found = search(tmp_path, STALL_BASE_US, stop_tick=7, **STALL_RING)
    assert found.rng == 3
    assert found.closing == 1_000
    assert (found.done, found.fail) == (1, 1)
    assert FINE_LIMIT_US <= found.quiet_us <= FINE_LIMIT_US + LIMIT_ALLOWANCE
    assert found.ticks == 6


def test_ring_stopped_in_closing_period_fails(tmp_path):
    found = search(tmp_path, STALL_BASE_US, stop_tick=12, **STALL_RING)
    assert found.rng == 3
    assert (found.done, found.fail) == (1, 1)
    assert FINE_LIMIT_US <= found.quiet_us <= FINE_LIMIT_US + LIMIT_ALLOWANCE


def test_ring_stopped_one_period_in_range_step_fails(tmp_path):
    # rng 4 counts two periods, reads as slow and is kept; the fine search
    # then runs clean at the wrong range, and only the closing count sees it
    found = search(tmp_path, STALL_BASE_US, stop_tick=2, resume_tick=3, **STALL_RING)
    assert found.rng == 4
    assert found.closing not in CLOSING_COUNTS
    assert (found.done, found.fail) == (1, 1)


def test_fail_held_until_next_start(tmp_path):
    # about ten ticks are held while the fine trial runs into its limit
    bench = run(tmp_path, STALL_BASE_US, runs=2, stop_tick=7, resume_tick=17, **STALL_RING)
    first, second = bench.searches
    assert (first.done, first.fail) == (1, 1)
    assert bench.held == [(1, 1)]
    assert (second.done, second.fail) == (1, 0)
    assert second.rng == 3
    assert second.ticks <= MAX_TICKS


# ------------------------------------------------------------------------------
# Restart and reset
# ------------------------------------------------------------------------------

def test_start_raised_again_restarts_search(tmp_path):
    plain = search(tmp_path, STALL_BASE_US, **STALL_RING)
    found = search(tmp_path, STALL_BASE_US, restart_tick=6, **STALL_RING)
    # the tick falls at another phase of the reference, so fc may move a step
    assert (found.rng, found.fail) == (plain.rng, 0)
    assert abs(found.fc - plain.fc) <= 1
    assert found.closing in CLOSING_COUNTS
    # counted from the second start, so a restart that was ignored ends early
    assert found.ticks == MAX_TICKS


def test_reset_between_ticks_leaves_outputs_known(tmp_path):
    bench = run(tmp_path, STALL_BASE_US, reset_tick=6, **STALL_RING)
    # done and fail low, and the code register back at rng 4 and fc 127
    assert bench.between == (0, 0, 4, 127)
    found = bench.searches[0]
    assert (found.rng, found.done, found.fail) == (3, 1, 0)
    assert found.ticks == MAX_TICKS


# ------------------------------------------------------------------------------
# Bench output checks
# ------------------------------------------------------------------------------

GOOD_LINES = ("reset done = 0 fail = 0\n"
              "run = 1 done = 1 rng = 3 fc = 78 fail = 0 closing = 99 period_us = 9909.9 ticks = 12 "
              "quiet_us = 250.0\n")


def test_good_output_parses():
    found = parse(GOOD_LINES).searches[0]
    assert (found.rng, found.fc, found.fail, found.closing) == (3, 78, 0, 99)
    assert (found.ticks, found.quiet_us) == (12, 250.0)


def test_reset_line_parses():
    bench = parse(GOOD_LINES + "between done = 0 fail = 0 rng = 100 fc = 1111111\n")
    assert bench.between == (0, 0, 4, 127)


def test_unknown_code_after_reset_raises():
    with pytest.raises(AssertionError, match="garbled reset"):
        parse(GOOD_LINES + "between done = 0 fail = 0 rng = 1x0 fc = 1111111\n")


def test_missing_quiet_time_raises():
    with pytest.raises(AssertionError, match="garbled"):
        parse(GOOD_LINES.replace(" quiet_us = 250.0", ""))


def test_missing_result_line_raises():
    with pytest.raises(AssertionError, match="no result"):
        parse("reset done = 0 fail = 0\n")


def test_empty_output_raises():
    with pytest.raises(AssertionError, match="no reset line"):
        parse("")


def test_unknown_fail_after_reset_raises():
    with pytest.raises(AssertionError, match="no reset line"):
        parse(GOOD_LINES.replace("reset done = 0 fail = 0", "reset done = 0 fail = x"))


def test_garbled_result_line_raises():
    with pytest.raises(AssertionError, match="garbled"):
        parse(GOOD_LINES.replace("fc = 78", "fc = 7B"))


def test_unknown_fail_raises():
    with pytest.raises(AssertionError, match="garbled"):
        parse(GOOD_LINES.replace("fail = 0 closing", "fail = x closing"))


def test_timeout_line_raises():
    with pytest.raises(AssertionError, match="done never rose"):
        parse("reset done = 0 fail = 0\ntimeout after 196708 reference cycles\n")
