# ==============================================================================
# spicerun.py    Batch ngspice runs for the command benches
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path


class RunError(Exception):
    pass


# When a stop condition fires on a step whose Newton iterations were being
# cut back, ngspice names the cut-back instead of the pause. The run goes on
# from there, so the line is harmless only where the stop's own
# "simulation interrupted" follows it.
CUT_BACK_LINE = "Too many iterations without convergence"
CUT_BACK      = re.compile(r"Too many iterations without convergence\s*\n\s*tran simulation interrupted")


# The log lines that make a run worthless
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|no such (command|vector)"
                     r"|unable to open|too (few|many) parameters|is not available|failed!|doanalyses:(?! *pause requested)", re.I | re.M)


def environment():
    """The run folder, header, netlist and supply that signoff hands a command bench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise RunError(f"SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set ({error})")
    for path in (header, netlist):
        if not path.is_file():
            raise RunError(f"{path} is missing")
    return folder, header, netlist, vdd


def simulations():
    """How many ngspice runs a bench may keep going at once (BENCH_SIMULATIONS).

    One by default, since signoff already runs a bench job a core. Only a
    target that runs one bench by itself asks for more, up to the cores it was
    given.
    """
    text = os.environ.get("BENCH_SIMULATIONS", "1")
    cores = len(os.sched_getaffinity(0))
    try:
        count = int(text)
    except ValueError:
        raise RunError(f"BENCH_SIMULATIONS must be a whole number of runs, not {text!r}") from None
    if count < 1 or count > cores:
        raise RunError(f"BENCH_SIMULATIONS={count} lies outside 1 to the {cores} cores this bench may use")
    return count


def bench_main(name, run, errors, heading=None):
    """Exit status of a command bench: run(folder, header, netlist, vdd) printed as name = value."""
    try:
        figures = run(*environment())
    except (RunError,) + tuple(errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    if heading:
        print(heading)
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def simulate(lines, deck, sparse=False, benign=None, stops=False):
    """Run one deck in batch mode and return its log, or raise on any failure.

    benign: a pattern of failure lines that the caller reads for itself, such
    as a measure that a search expects to miss. stops: the deck ends its runs
    on stop conditions, so a cut-back that a stop interrupted is harmless.
    """
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("\n".join(lines) + "\n")
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=output, stderr=subprocess.STDOUT, cwd=deck.parent)
    text = log.read_text(errors="replace")
    if done.returncode:
        raise RunError(f"ngspice exited with {done.returncode}; see {log}")
    check_log(text, log, benign, stops)
    if sparse and ("Using SPARSE" not in text or "Using KLU" in text):
        raise RunError(f"ngspice did not use its sparse solver, and .noise is not trusted with KLU; see {log}")
    return text


def check_log(text, where, benign=None, stops=False):
    """Raise on the first failure line of a log that the caller did not allow."""
    if stops:
        benign = f"{benign}|{CUT_BACK_LINE}" if benign else CUT_BACK_LINE
    for failure in FAILURE.finditer(text):
        line = failure_line(text, failure)
        if not (benign and re.search(benign, line, re.I)):
            raise RunError(f"ngspice: {line}; see {where}")
    if stops and text.count(CUT_BACK_LINE) != len(CUT_BACK.findall(text)):
        raise RunError(f"ngspice: Newton iterations failed outside a stop; see {where}")


def failure_line(text, failure):
    """The whole log line of a FAILURE match, which can begin on a blank line above it."""
    start = failure.start() + len(failure[0]) - len(failure[0].lstrip())
    return text[text.rfind("\n", 0, start) + 1:].split("\n", 1)[0].strip()


def printed(text, name):
    """The last value printed as 'name = number' in a log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise RunError(f"{name} was not printed")
    try:
        value = float(found[-1])
    except ValueError:
        raise RunError(f"{name} is not a number: {found[-1]!r}")
    if not math.isfinite(value):
        raise RunError(f"{name} is not finite: {found[-1]!r}")
    return value


def values(text):
    """{name: text} of every line 'name = value' in a log, the last one of a name kept."""
    return {found[1]: found[2] for found in re.finditer(r"(?m)^(\w+)\s+=\s+(\S+)\s*$", text)}
