#!/usr/bin/env python3
# ==============================================================================
# logic.py    Trim engine bench and reset test on the model
# ==============================================================================

import math
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
ENGINE = ROOT / "rtl" / "trim_engine.sv"
MODEL  = ROOT / "model" / "timer_model.sv"
BENCH  = ROOT / "benches" / "logic_tb.sv"
PARAMS = ROOT / "model" / "params"

CORNERS       = ("tt", "ss_cold", "ff_hot", "sf", "fs")
TARGET_US     = 10_000.0
TOLERANCE_PCT = 4.0
LANDING_US    = 11_000.0

# The engine keeps a range bit at a trial period of 11 ms or more and a fine
# bit at 10 ms or less. An exact measurement decides on those periods alone.
RANGE_MIN_US  = 11_000.0
FINE_MAX_US   = 10_000.0

# A search takes at most one period of waiting, ten trials and a closing
# period. Stall limits count reference cycles (100 us) from the engine's
# synchronised tick, which comes up to three cycles after the tick itself,
# and done rises one edge later.
MAX_PERIODS        = 12
REFERENCE_US       = 100.0
FINE_LIMIT_US      = 1_000 * REFERENCE_US
RANGE_LIMIT_US     = 65_535 * REFERENCE_US
LIMIT_ALLOWANCE_US = 4 * REFERENCE_US
LIMITS_US          = {"fine": FINE_LIMIT_US, "range": RANGE_LIMIT_US}

# probe values of the engine, one-hot on the bit under trial
RANGE1_TRIAL = 0x100
FC5_TRIAL    = 0x020

# ideal rings
RING_OFFSET      = 11.3
RING_START_US    = 1_001.234
PHASES           = 20
TRIAL_PERIODS_US = (10_050.0, 10_150.0, 10_250.0, 10_350.0)
CROSS_NS         = 1_000.0

RESET_POINTS = ("start held", "start released", "range held", "range released", "range ticked",
                "fine held", "fine released", "fine ticked")

BIT    = r"[01xz]"
RESULT = re.compile(rf"^run = (\d+) done = ({BIT}) fail = ({BIT}) rng = ({BIT}{{3}}) fc = ({BIT}{{7}}) "
                    r"closing = (\d+|x) period_us = (\d+\.\d) periods = (\d+) quiet_us = (\d+\.\d)$")
HELD   = re.compile(rf"^held done = ({BIT}) fail = ({BIT})$")
RESET  = re.compile(rf"^reset at = (\w+ \w+) rng = ({BIT}{{3}}) fc = ({BIT}{{7}}) loaded = ({BIT}{{10}}) "
                    rf"done = ({BIT}) fail = ({BIT})$")
SWEEP  = re.compile(r"^sweep rng = (\d) fc = 127 period_us = (\d+\.\d)$")
KEPT   = re.compile(rf"^cross kept = ({BIT})$")
OFFSET = re.compile(r"^cross offset_ns = (-?\d+\.\d)$")
PREFIXES = ("run", "held", "reset", "sweep", "timeout", "cross")


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

def scale_currents(text, factor, source="parameters"):
    """The parameter file with every i_ value multiplied by factor."""
    lines = []
    currents = 0
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#", 1)[0].split()
        if not body:
            lines.append(line)
            continue
        if len(body) != 2:
            raise BenchError(f"{source} line {number}: not a name and a value: {line!r}")
        name, value = body
        try:
            number_value = float(value)
        except ValueError:
            raise BenchError(f"{source} line {number}: no number in {line!r}") from None
        if name.startswith("i_"):
            number_value *= factor
            currents += 1
        lines.append(f"{name} {number_value!r}")
    if not currents:
        raise BenchError(f"{source}: no current (i_) parameter to scale")
    return "\n".join(lines) + "\n"


def params_file(corner):
    path = PARAMS / f"{corner}.txt"
    if not path.is_file():
        raise BenchError(f"{path} is missing; make model-params writes it")
    return path


# ------------------------------------------------------------------------------
# Output of the testbench
# ------------------------------------------------------------------------------

@dataclass
class Result:
    run: int
    done: str
    fail: str
    rng: str
    fc: str
    closing: str
    period_us: float
    periods: int = 0
    quiet_us: float = 0.0


def bench_lines(text):
    return [line for line in text.splitlines() if line.startswith(PREFIXES)]


def parse_results(text, runs):
    """(results, held, timed_out) from a search; a garbled line raises."""
    results, held, timed_out = [], [], False
    for line in bench_lines(text):
        if line.startswith("timeout"):
            timed_out = True
        elif line.startswith("run"):
            found = RESULT.fullmatch(line)
            if not found:
                raise BenchError(f"garbled result line: {line!r}")
            results.append(Result(int(found.group(1)), *found.groups()[1:6], float(found.group(7)),
                                  int(found.group(8)), float(found.group(9))))
        elif line.startswith("held"):
            found = HELD.fullmatch(line)
            if not found:
                raise BenchError(f"garbled hold line: {line!r}")
            held.append(found.groups())
    if [result.run for result in results] != list(range(1, len(results) + 1)):
        raise BenchError(f"results out of order: {text!r}")
    if not timed_out and len(results) != runs:
        raise BenchError(f"{len(results)} results, {runs} expected: {text!r}")
    return results, held, timed_out


def parse_cross(text):
    """(kept, offset_ns) of the forced tick, or None if the bench forced none."""
    kept = offset = None
    for line in bench_lines(text):
        if not line.startswith("cross"):
            continue
        if KEPT.fullmatch(line) and kept is None:
            kept = KEPT.fullmatch(line).group(1)
        elif OFFSET.fullmatch(line) and offset is None:
            offset = float(OFFSET.fullmatch(line).group(1))
        else:
            raise BenchError(f"garbled or repeated crossing line: {line!r}")
    if kept is None and offset is None:
        return None
    if kept is None or offset is None:
        raise BenchError(f"half a crossing report: kept {kept}, offset {offset}")
    return kept, offset


def parse_sweep(text, codes):
    periods = {}
    for line in bench_lines(text):
        found = SWEEP.fullmatch(line)
        if not found:
            raise BenchError(f"garbled sweep line: {line!r}")
        periods[int(found.group(1))] = float(found.group(2))
    if sorted(periods) != sorted(codes):
        raise BenchError(f"sweep gave ranges {sorted(periods)}, {sorted(codes)} expected")
    return periods


def unknown_bits(*fields):
    return sum(value.count("x") + value.count("z") for value in fields)


def count_reset_unknowns(text):
    """(unknown bits on rng, fc, the code register, done and fail after every reset, lines)."""
    found = {}
    for line in bench_lines(text):
        if not line.startswith("reset"):
            continue
        match = RESET.fullmatch(line)
        if not match:
            raise BenchError(f"garbled reset line: {line!r}")
        found[match.group(1)] = match.groups()[1:]
    missing = [point for point in RESET_POINTS if point not in found]
    if missing:
        raise BenchError(f"no reset line at {', '.join(missing)}")
    lines = []
    total = 0
    for point in RESET_POINTS:
        count = unknown_bits(*found[point])
        total += count
        rng, fc, loaded, done, fail = found[point]
        lines.append(f"reset {point:<15} rng {rng} fc {fc} loaded {loaded} done {done} fail {fail}, "
                     f"{count} unknown")
    return total, lines


# ------------------------------------------------------------------------------
# Ideal rings
# ------------------------------------------------------------------------------

@dataclass
class Ring:
    """Period period_us at rng range_code and fc 127, scaled by offset + fc
    and falling by step for each range up."""
    period_us: float
    range_code: int
    step: float
    offset: float = RING_OFFSET
    start_us: float = RING_START_US

    def period(self, rng, fc):
        return (self.period_us * self.step ** (self.range_code - rng)
                * ((self.offset + fc) / (self.offset + 127)))

    def plusargs(self):
        return {"ring": "ideal", "ring_period_us": repr(self.period_us), "ring_range": self.range_code,
                "ring_step": repr(self.step), "ring_offset": repr(self.offset),
                "ring_start_us": repr(self.start_us)}


def exact_code(period, forced=None):
    """(rng, fc) that the search reaches on exact periods.

    period(rng, fc) is the ring's period in us. forced maps ("range", rng)
    or ("fine", rng, fc) of one trial to the decision taken there instead.
    """
    forced = forced or {}
    rng = 0
    for bit in (2, 1, 0):
        trial = rng | 1 << bit
        if forced.get(("range", trial), period(trial, 127) >= RANGE_MIN_US):
            rng = trial
    fc = 0
    for bit in range(6, -1, -1):
        trial = fc | 1 << bit
        if forced.get(("fine", rng, trial), period(rng, trial) <= FINE_MAX_US):
            fc = trial
    return rng, fc


def within_one_code(found, exact):
    """True if found is exact's range and at most one fc step from it."""
    return found[0] == exact[0] and abs(found[1] - exact[1]) <= 1


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def code_value(bits):
    return int(bits, 2) if re.fullmatch(r"[01]+", bits) else None


def error_pct(period_us):
    return 100.0 * abs(period_us - TARGET_US) / TARGET_US


def judge(result, expect, landing=None, limit=None, exact=None, basis="exact"):
    """(passed, text) of one search against a trim or a stall.

    exact is the code that the search must end within one code of, named by
    basis in the text.
    """
    rng, fc = code_value(result.rng), code_value(result.fc)
    codes = f"rng {rng if rng is not None else result.rng} fc {fc if fc is not None else result.fc}"
    if exact is not None:
        codes += f" ({basis} rng {exact[0]} fc {exact[1]})"
    figure = (f"{codes}, closing {result.closing}, period {result.period_us / 1000:.3f} ms, "
              f"{result.periods} periods")
    if result.done != "1":
        return False, f"done is {result.done}; {figure}"
    if result.periods > MAX_PERIODS:
        return False, f"{result.periods} periods, at most {MAX_PERIODS}; {figure}"
    if expect == "stall":
        if result.fail != "1":
            return False, f"fail is {result.fail}, a stall expects 1; {figure}"
        if limit is None:
            return True, f"fail raised; {figure}"
        quiet = f"{result.quiet_us / 1000:.1f} ms without a tick"
        bound = LIMITS_US[limit]
        if not bound <= result.quiet_us <= bound + LIMIT_ALLOWANCE_US:
            return False, (f"fail raised after {quiet}, the {limit} limit is {bound / 1000:g} ms "
                           f"(+{LIMIT_ALLOWANCE_US / 1000:g}); {figure}")
        return True, f"fail raised after {quiet}; {figure}"
    if result.fail != "0":
        return False, f"fail is {result.fail}; {figure}"
    error = error_pct(result.period_us)
    if landing is not None and rng != landing:
        return False, f"landed at rng {rng}, {landing} expected; {figure}, error {error:.2f}%"
    if exact is not None and (rng is None or fc is None or not within_one_code((rng, fc), exact)):
        return False, f"more than one code from the {basis} code; {figure}"
    if error > TOLERANCE_PCT:
        return False, f"{figure}, error {error:.2f}% over {TOLERANCE_PCT:g}%"
    return True, f"{figure}, error {error:.2f}%"


def judge_cross(cross, crossing, result):
    """(passed, text) of the forced tick at a flag change.

    crossing is (kind, direction). Before the change the flag drops a range
    bit and keeps a fine bit, after it the reverse, and the final code must
    carry the loaded decision.
    """
    kind, direction = crossing
    if cross is None:
        return False, "no tick was forced at a flag change"
    kept, offset = cross
    expected = (direction == "after") == (kind == "range")
    where = f"tick {abs(offset) / 1000:.1f} us {'before' if offset < 0 else 'after'} the flag change"
    if (offset < 0) != (direction == "before") or abs(offset) >= REFERENCE_US * 1000:
        return False, f"{where}, {direction} it by under one cycle expected"
    if kept != ("1" if expected else "0"):
        return False, f"{where}, bit loaded as {kept}, {int(expected)} expected"
    rng, fc = code_value(result.rng), code_value(result.fc)
    carried = None if rng is None or fc is None else bool((rng << 7 | fc) & crossing_probe(kind))
    if carried != expected:
        return False, f"{where}, the final code does not carry the loaded bit"
    return True, f"{where}, bit {'kept' if expected else 'dropped'}"


def crossing_probe(kind):
    return 0x200 if kind == "range" else 0x040


def landing_scale(periods, landing):
    """Current scale that puts the range step's 11 ms between two ranges.

    periods holds the period at fc 127 for each range at scale 1. The part
    lands at the highest range whose period is still 11 ms or more, so the
    scale puts 11 ms midway, on a log scale, between the landing range and
    the next. The top range has no next, so the step below it is used.
    """
    codes = sorted(periods)
    if any(periods[low] <= periods[high] for low, high in zip(codes, codes[1:])):
        raise BenchError(f"the period does not fall with the range: {periods}")
    if landing < 7:
        middle = math.sqrt(periods[landing] * periods[landing + 1])
    else:
        middle = periods[7] / math.sqrt(periods[6] / periods[7])
    return middle / LANDING_US


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

@dataclass
class Case:
    name: str
    corner: str = "tt"
    landing: int = None
    expect: list = field(default_factory=lambda: ["trim"])
    plusargs: dict = field(default_factory=dict)
    held: tuple = None
    limit: str = None
    ring: Ring = None
    crossing: tuple = None


class Simulator:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.binary = self.folder / "logic_tb.vvp"
        for source in (ENGINE, MODEL, BENCH):
            if not source.is_file():
                raise BenchError(f"{source} is missing")
        compiled = subprocess.run(["iverilog", "-g2012", "-s", "logic_tb", "-o", str(self.binary),
                                   str(ENGINE), str(MODEL), str(BENCH)], capture_output=True, text=True)
        if compiled.returncode:
            raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    def write_params(self, name, corner, scale):
        text = params_file(corner).read_text()
        path = self.folder / f"{name}.params"
        path.write_text(scale_currents(text, scale, source=str(params_file(corner))))
        return path

    def run(self, name, params, plusargs):
        arguments = [f"+timer_params={params}", "+timer_seed=1"]
        arguments += [f"+{key}={value}" for key, value in plusargs.items()]
        finished = subprocess.run(["vvp", "-n", str(self.binary), *arguments],
                                  capture_output=True, text=True, cwd=self.folder)
        (self.folder / f"{name}.log").write_text(finished.stdout + finished.stderr)
        if finished.returncode:
            raise BenchError(f"{name}: vvp exited with {finished.returncode}:\n{finished.stdout}{finished.stderr}")
        if re.search(r"^(ERROR|FATAL|VVP ERROR)", finished.stdout + finished.stderr, re.M):
            raise BenchError(f"{name}: simulator error:\n{finished.stdout}{finished.stderr}")
        return finished.stdout

    def sweep(self, name, params, codes):
        text = self.run(name, params, {"mode": "sweep", "sweep_from": min(codes), "sweep_to": max(codes)})
        if re.search(r"^timeout", text, re.M):
            raise BenchError(f"{name}: the sweep ran out of reference cycles")
        return parse_sweep(text, codes)


def fine_trial_ring(period_us, range_code=3, step=2.0, phase=0):
    """Ideal ring whose first fine trial (fc 64) at range_code lasts period_us."""
    anchor = period_us * (RING_OFFSET + 127) / (RING_OFFSET + 64)
    start = RING_START_US + phase * REFERENCE_US / PHASES
    return Ring(anchor, range_code, step, start_us=start)


def trial_period_cases():
    # rng 3 is kept with 18.5 ms or more against rng 4's 9.5 ms or less, far
    # from 11 ms, so the fine search alone meets the trial period
    return [Case(f"trial_{period / 1000:.2f}ms_phase_{phase:02d}", ring=fine_trial_ring(period, phase=phase))
            for period in TRIAL_PERIODS_US for phase in range(PHASES)]


def crossing_cases():
    # Each ring's own tick would end the forced trial two or more cycles
    # after the flag change: 10.3 ms at fc 64, 11.3 ms at rng 4 and fc 127.
    fine = fine_trial_ring(10_300.0)
    wide = Ring(11_300.0, 4, 2.0)
    found = []
    for direction, offset in (("before", -CROSS_NS), ("after", CROSS_NS)):
        found.append(Case(f"cross_fine_{direction}", ring=fine, crossing=("fine", direction),
                          plusargs={"cross_code": f"{3 << 7 | 64:x}", "cross_ns": offset}))
        found.append(Case(f"cross_range_{direction}", ring=wide, crossing=("range", direction),
                          plusargs={"cross_code": f"{4 << 7 | 127:x}", "cross_ns": offset}))
    return found


def slow_part_cases():
    # rng 7 at P(7, 127) up to 119 ms, where the rng 4 trial runs 1 to 2.9 s;
    # rng 6 at 11 ms and just under the period that would take it to rng 7
    found = []
    for step in (2.0, 2.9):
        for period in (11_000.0, 15_000.0, 40_000.0, 119_000.0):
            found.append(Case(f"slow_rng7_step{step}_{period / 1000:g}ms", ring=Ring(period, 7, step)))
        for period in (11_000.0, round(0.95 * RANGE_MIN_US * step, 1)):
            found.append(Case(f"slow_rng6_step{step}_{period / 1000:g}ms", ring=Ring(period, 6, step)))
    return found


def cases():
    stall_part = {"landing": 3}
    return [
        *(Case(f"corner_{corner}", corner=corner) for corner in CORNERS),
        *(Case(f"range_{landing}", landing=landing) for landing in range(8)),
        Case("narrow_tick", plusargs={"tick_width_us": 30}),
        Case("supply_low", plusargs={"vdd": 1.71}),
        Case("supply_high", plusargs={"vdd": 1.89}),
        Case("start_toggled", plusargs={"restart_probe": f"{FC5_TRIAL:x}"}),
        Case("start_toggled_range", plusargs={"restart_probe": f"{RANGE1_TRIAL:x}"}),
        Case("restart", expect=["trim", "trim"], plusargs={"runs": 2}, held=("1", "0")),
        # ticks are numbered from 1 after start: tick 1 starts the rng 4
        # trial, tick 7 would end the fc 4 trial, tick 12 the closing period
        Case("stall_wait", expect=["stall"], plusargs={"stall_tick": 1}, limit="range", **stall_part),
        Case("stall_range", expect=["stall"], plusargs={"stall_tick": 2}, limit="range", **stall_part),
        Case("stall_fine", expect=["stall"], plusargs={"stall_tick": 7}, limit="fine", **stall_part),
        Case("stall_closing", expect=["stall"], plusargs={"stall_tick": 12}, limit="fine", **stall_part),
        Case("stall_one_period", expect=["stall"], plusargs={"stall_tick": 2, "stall_ticks": 1}, **stall_part),
        Case("restart_after_stall", expect=["stall", "trim"], held=("1", "1"), limit="fine",
             plusargs={"runs": 2, "stall_tick": 7}, **stall_part),
        *trial_period_cases(),
        *crossing_cases(),
        *slow_part_cases(),
    ]


def run_case(simulator, case, scales, ideal_params):
    if case.ring is not None:
        params = ideal_params
        plusargs = {"mode": "search", "runs": 1, **case.ring.plusargs(), **case.plusargs}
    else:
        scale = scales.get(case.landing, 1.0) if case.landing is not None else 1.0
        params = simulator.write_params(case.name, case.corner, scale)
        plusargs = {"mode": "search", "runs": 1, **case.plusargs}
    text = simulator.run(case.name, params, plusargs)
    results, held, timed_out = parse_results(text, len(case.expect))
    exact = None
    cross = parse_cross(text) if case.crossing else None
    if case.ring is not None:
        forced = {}
        if cross is not None:
            kind, _ = case.crossing
            code = int(case.plusargs["cross_code"], 16)
            key = ("range", code >> 7) if kind == "range" else ("fine", code >> 7, code & 0x7f)
            forced[key] = cross[0] == "1"
        exact = exact_code(case.ring.period, forced)
    # a stall part lands by its scale, which judges nothing itself
    landing = case.landing if case.expect == ["trim"] else None
    verdicts = []
    for result, expect in zip(results, case.expect):
        verdicts.append(judge(result, expect, landing, case.limit if expect == "stall" else None, exact,
                              "exact after the forced trial" if case.crossing else "exact"))
    if case.crossing and results:
        verdicts.append(judge_cross(cross, case.crossing, results[0]))
    if timed_out:
        verdicts.append((False, f"done never rose in run {len(results) + 1}"))
    if case.held is not None and not timed_out:
        if not held:
            raise BenchError(f"{case.name}: no hold line before the second run")
        if tuple(held[0]) != case.held:
            verdicts.append((False, f"held done {held[0][0]} fail {held[0][1]}, "
                                    f"{case.held[0]} and {case.held[1]} expected"))
    passed = all(ok for ok, _ in verdicts)
    text = "; run 2: ".join(text for _, text in verdicts[:len(results)])
    text = "; ".join(part for part in [text, *(text for _, text in verdicts[len(results):])] if part)
    if case.landing is not None:
        text = f"current x{scale:.4g}; {text}"
    return passed, text


def calibrate(simulator):
    """Current scale that lands the typical part at each range."""
    base = simulator.sweep("sweep", simulator.write_params("sweep", "tt", 1.0), range(8))
    scales = {}
    for landing in range(8):
        scale = landing_scale(base, landing)
        codes = [landing, landing + 1] if landing < 7 else [6, 7]
        # the stage's boost part does not scale with the current, so the
        # bracket is measured once more at the first scale and corrected
        name = f"sweep_{landing}"
        near = simulator.sweep(name, simulator.write_params(name, "tt", scale), codes)
        if landing < 7:
            middle = math.sqrt(near[landing] * near[landing + 1])
        else:
            middle = near[7] / math.sqrt(near[6] / near[7])
        scales[landing] = scale * middle / LANDING_US
    return base, scales


def reset_test(simulator):
    params = simulator.write_params("reset", "tt", 1.0)
    text = simulator.run("reset", params, {"mode": "reset"})
    unknowns, lines = count_reset_unknowns(text)
    results, _, timed_out = parse_results(text, 1)
    if timed_out:
        return unknowns, lines, (False, "done never rose after the resets")
    return unknowns, lines, judge(results[0], "trim")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    begun = time.monotonic()
    try:
        for corner in CORNERS:
            params_file(corner)
        simulator = Simulator(folder)
        base, scales = calibrate(simulator)
        print("sweep at tt, fc 127: " + ", ".join(f"rng {code} {base[code] / 1000:.3f} ms" for code in sorted(base)))
        ideal_params = simulator.write_params("ideal", "tt", 1.0)

        failures = 0
        searches = cases()
        for case in searches:
            passed, text = run_case(simulator, case, scales, ideal_params)
            failures += not passed
            print(f"{'pass' if passed else 'MISS':<5} {case.name:<30} {text}")

        unknowns, lines, (passed, text) = reset_test(simulator)
        failures += not passed
        print("\n".join(lines))
        print(f"{'pass' if passed else 'MISS':<5} {'after_resets':<30} {text}")
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic run: {len(searches) + 1} cases, wall {time.monotonic() - begun:.0f} s, "
          f"CPU {usage.ru_utime + usage.ru_stime:.0f} s")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
