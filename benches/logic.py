#!/usr/bin/env python3
# ==============================================================================
# logic.py    Trim engine bench and reset test on the model
# ==============================================================================

import math
import os
import re
import subprocess
import sys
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

# probe values of the engine, one-hot on the bit under trial
FIRST_RANGE_TRIAL = 0x200
FC4_TRIAL         = 0x010
FC5_TRIAL         = 0x020

RESET_POINTS = ("start held", "start released", "range held", "range released",
                "fine held", "fine released")

BIT    = r"[01xz]"
RESULT = re.compile(rf"^run = (\d+) done = ({BIT}) fail = ({BIT}) rng = ({BIT}{{3}}) fc = ({BIT}{{7}}) "
                    r"closing = (\d+|x) period_us = (\d+\.\d)$")
HELD   = re.compile(rf"^held done = ({BIT}) fail = ({BIT})$")
RESET  = re.compile(rf"^reset at = (\w+ \w+) rng = ({BIT}{{3}}) fc = ({BIT}{{7}}) done = ({BIT}) fail = ({BIT})$")
SWEEP  = re.compile(r"^sweep rng = (\d) fc = 127 period_us = (\d+\.\d)$")
PREFIXES = ("run", "held", "reset", "sweep", "timeout")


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
            results.append(Result(int(found.group(1)), *found.groups()[1:6], float(found.group(7))))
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
    """(unknown bits on rng, fc, done and fail after every reset, lines)."""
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
        rng, fc, done, fail = found[point]
        lines.append(f"reset {point:<15} rng {rng} fc {fc} done {done} fail {fail}, {count} unknown")
    return total, lines


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def code_value(bits):
    return int(bits, 2) if re.fullmatch(r"[01]+", bits) else None


def error_pct(period_us):
    return 100.0 * abs(period_us - TARGET_US) / TARGET_US


def judge(result, expect, landing=None):
    """(passed, text) of one search against a trim or a stall."""
    rng, fc = code_value(result.rng), code_value(result.fc)
    codes = f"rng {rng if rng is not None else result.rng} fc {fc if fc is not None else result.fc}"
    figure = f"{codes}, closing {result.closing}, period {result.period_us / 1000:.3f} ms"
    if result.done != "1":
        return False, f"done is {result.done}; {figure}"
    if expect == "stall":
        if result.fail != "1":
            return False, f"fail is {result.fail}, a stall expects 1; {figure}"
        return True, f"fail raised; {figure}"
    if result.fail != "0":
        return False, f"fail is {result.fail}; {figure}"
    error = error_pct(result.period_us)
    if landing is not None and rng != landing:
        return False, f"landed at rng {rng}, {landing} expected; {figure}, error {error:.2f}%"
    if error > TOLERANCE_PCT:
        return False, f"{figure}, error {error:.2f}% over {TOLERANCE_PCT:g}%"
    return True, f"{figure}, error {error:.2f}%"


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


def cases():
    stall_part = {"landing": 3}
    return [
        *(Case(f"corner_{corner}", corner=corner) for corner in CORNERS),
        *(Case(f"range_{landing}", landing=landing) for landing in range(8)),
        Case("narrow_tick", plusargs={"tick_width_us": 30}),
        Case("supply_low", plusargs={"vdd": 1.71}),
        Case("supply_high", plusargs={"vdd": 1.89}),
        Case("start_toggled", plusargs={"restart_probe": f"{FC5_TRIAL:x}"}),
        Case("restart", expect=["trim", "trim"], plusargs={"runs": 2}, held=("1", "0")),
        Case("stall_range", expect=["stall"], plusargs={"stall_probe": f"{FIRST_RANGE_TRIAL:x}"}, **stall_part),
        Case("stall_fine", expect=["stall"], plusargs={"stall_probe": f"{FC4_TRIAL:x}"}, **stall_part),
        Case("stall_one_period", expect=["stall"],
             plusargs={"stall_probe": f"{FIRST_RANGE_TRIAL:x}", "stall_ticks": 1}, **stall_part),
        Case("restart_after_stall", expect=["stall", "trim"], held=("1", "1"),
             plusargs={"runs": 2, "stall_probe": f"{FC4_TRIAL:x}"}, **stall_part),
    ]


def run_case(simulator, case, scales):
    scale = scales.get(case.landing, 1.0) if case.landing is not None else 1.0
    params = simulator.write_params(case.name, case.corner, scale)
    plusargs = {"mode": "search", "runs": 1, **case.plusargs}
    text = simulator.run(case.name, params, plusargs)
    results, held, timed_out = parse_results(text, len(case.expect))
    # a stall part lands by its scale, which judges nothing itself
    landing = case.landing if case.expect == ["trim"] else None
    verdicts = []
    for result, expect in zip(results, case.expect):
        verdicts.append(judge(result, expect, landing))
    if timed_out:
        verdicts.append((False, f"done never rose in run {len(results) + 1}"))
    if case.held is not None and not timed_out:
        if not held:
            raise BenchError(f"{case.name}: no hold line before the second run")
        if tuple(held[0]) != case.held:
            verdicts.append((False, f"held done {held[0][0]} fail {held[0][1]}, "
                                    f"{case.held[0]} and {case.held[1]} expected"))
    passed = all(ok for ok, _ in verdicts)
    text = "; run 2: ".join(text for _, text in verdicts)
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
    try:
        for corner in CORNERS:
            params_file(corner)
        simulator = Simulator(folder)
        base, scales = calibrate(simulator)
        print("sweep at tt, fc 127: " + ", ".join(f"rng {code} {base[code] / 1000:.3f} ms" for code in sorted(base)))

        failures = 0
        for case in cases():
            passed, text = run_case(simulator, case, scales)
            failures += not passed
            print(f"{'pass' if passed else 'MISS':<5} {case.name:<20} {text}")

        unknowns, lines, (passed, text) = reset_test(simulator)
        failures += not passed
        print("\n".join(lines))
        print(f"{'pass' if passed else 'MISS':<5} {'after_resets':<20} {text}")
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
