#!/usr/bin/env python3
# ==============================================================================
# allan.py    Overlapping Allan deviation of the model's tick
# ==============================================================================

import argparse
import math
import subprocess
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model as model_bench  # noqa: E402

TAUS       = (1, 2, 5, 10, 20, 50, 100, 200, 500, 1000, 2000, 3600)
TEMP_C     = 27.0
VDD        = 1.8
RECORD_S   = 10 * 3600.0
SEED       = 1
TITLE      = "Allan deviation of the real-number model"


class AllanError(Exception):
    pass


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def read_ticks(path):
    """Tick rise times in seconds, one a line, strictly rising."""
    path = Path(path)
    if not path.is_file():
        raise AllanError(f"{path} is missing")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            value = float(line)
        except ValueError:
            raise AllanError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise AllanError(f"{path}:{number}: not finite")
        values.append(value)
    ticks = numpy.array(values)
    if len(ticks) < 3:
        raise AllanError(f"{path} holds {len(ticks)} ticks")
    if numpy.any(numpy.diff(ticks) <= 0):
        raise AllanError(f"{path}: the tick times do not rise")
    return ticks


def overlapping_adev(ticks, taus):
    """{tau: sigma_y} from tick times, phase taken against the mean period.

    sigma^2(m tau0) = sum (x[i+2m] - 2 x[i+m] + x[i])^2 / (2 (N - 2m) (m tau0)^2)
    """
    ticks = numpy.asarray(ticks, dtype=float)
    if len(ticks) < 3 or numpy.any(numpy.diff(ticks) <= 0):
        raise AllanError("at least three rising tick times are needed")
    count = len(ticks)
    tau0 = (ticks[-1] - ticks[0]) / (count - 1)
    phase = ticks - ticks[0] - tau0 * numpy.arange(count)
    result = {}
    for tau in taus:
        step = int(round(tau / tau0))
        if step < 1:
            raise AllanError(f"tau {tau} s is shorter than the period {tau0:.4g} s")
        if count < 2 * step + 1:
            raise AllanError(f"tau {tau} s needs {2 * step + 1} ticks, the record holds {count}")
        second = phase[2 * step:] - 2 * phase[step:-step] + phase[:-2 * step]
        result[tau] = math.sqrt(numpy.mean(second ** 2) / 2) / (step * tau0)
    return result


def white_line(level, tau0, taus):
    """White FM noise of fractional level at tau0, falling as the square root of tau."""
    return {tau: level * math.sqrt(tau0 / tau) for tau in taus}


def white_level(params, rng, fc):
    """Fractional period jitter of the model's white term at 27 C, 1.8 V."""
    charge = model_bench.capacitance(params, fc) * model_bench.onset(params, TEMP_C - params["temp_ref"],
                                                                     VDD - params["vdd_ref"])
    return math.sqrt(params["white_charge"] / charge / model_bench.STAGES)


# ------------------------------------------------------------------------------
# Model run
# ------------------------------------------------------------------------------

def read_params(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise AllanError(f"{path}:{number}: not a name and a number")
        try:
            params[words[0]] = float(words[1])
        except ValueError:
            raise AllanError(f"{path}:{number}: {words[1]!r} is not a number") from None
    return params


def simulate(params_path, folder, record_s, seed):
    folder.mkdir(parents=True, exist_ok=True)
    params = read_params(params_path)
    rng, fc = model_bench.pick_range(params, TEMP_C, VDD, 0)
    period = model_bench.STAGES * model_bench.stage_seconds(params, TEMP_C, VDD, 0, rng, fc)
    periods = int(math.ceil(record_s / period))
    vvp = model_bench.compile_model(folder)
    ticks = folder / "ticks.txt"
    started = time.monotonic()
    done = subprocess.run(["vvp", "-n", str(vvp), f"+timer_params={params_path}", f"+timer_seed={seed}",
                           f"+vdd={VDD}", f"+temp={TEMP_C}", "+tc=0", f"+rng={rng}", f"+fc={fc}",
                           f"+periods={periods}", f"+ticks={ticks}"], capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise AllanError(f"the model failed: {(done.stdout + done.stderr).strip()}")
    return ticks, {"rng": rng, "fc": fc, "period": period, "periods": periods,
                   "seconds": time.monotonic() - started, "params": params}


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def plot(path, adev, run):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    taus = sorted(adev)
    params = run["params"]
    floor = model_bench.allan_floor_ppm(params["flicker_level"])
    figure, axes = pyplot.subplots(figsize=(4.8, 3.4), dpi=100)
    axes.loglog(taus, [adev[tau] * 1e6 for tau in taus], "o-", label="model, 27 C, 1.8 V")
    line = white_line(white_level(params, run["rng"], run["fc"]), run["period"], taus)
    axes.loglog(taus, [line[tau] * 1e6 for tau in taus], "--", label="white term alone")
    axes.axhline(floor, linestyle=":", color="gray", label="fitted flicker floor")
    axes.set_xlabel("averaging time (s)")
    axes.set_ylabel("Allan deviation (ppm)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def provenance(source):
    """The run that made a parameter file, from its generated header."""
    path = ROOT / source
    if not path.is_file():
        return "file missing"
    for line in path.read_text().splitlines():
        if line.startswith("# Run:"):
            return line[len("# Run:"):].strip().rstrip(".")
    return "no run named in its header"


def record(path, adev, run, source, failure=None):
    params = run["params"] if run else {}
    lines = [
        ".. Generated by make allan (model/allan.py); do not edit.",
        "",
        "=" * len(TITLE),
        TITLE,
        "=" * len(TITLE),
        "",
        "1. Conditions",
        "=============",
        "",
        "The figure is the model's, not a transistor simulation. The model",
        f"(model/timer_model.sv) ran in Icarus with the parameters of {source}",
        f"({provenance(source)}),",
        f"at {TEMP_C:g} C and {VDD:g} V with the temperature held, tc 0, seed {SEED}.",
        "A real part is not held: 1 mK moves its period by 25 to 49 ppm, which",
        "adds to every figure below.",
    ]
    if run:
        lines += [
            f"The model chose rng {run['rng']} and fc {run['fc']} for a period of",
            f"{run['period'] * 1e3:.4f} ms and ran {run['periods']} periods "
            f"({run['periods'] * run['period'] / 3600:.2f} h) in {run['seconds']:.0f} s.",
            f"Its fitted flicker level is {params['flicker_level']:.3g}, a floor of",
            f"{model_bench.allan_floor_ppm(params['flicker_level']):.3g} ppm. The white term alone would give",
            f"{1e6 * white_line(white_level(params, run['rng'], run['fc']), run['period'], (1,))[1]:.3g} ppm at 1 s,"
            " so the flicker part sets every point.",
        ]
    lines += ["", "2. Result", "=========", ""]
    if failure:
        lines += [f"The run failed: {failure}", ""]
    else:
        lines += ["The table gives the overlapping Allan deviation of the tick period.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Averaging time (s)", "     - Allan deviation (ppm)"]
        for tau in sorted(adev):
            lines += [f"   * - {tau:g}", f"     - {adev[tau] * 1e6:.4g}"]
        lines += ["", f"The record lasts {run['periods'] * run['period'] / 3600:.3g} h, so the points at 1000 s and above",
                  f"rest on {run['periods'] * run['period'] / 1000:.0f} or fewer independent averages.", "",
                  ".. image:: allan.png", ""]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", default=str(ROOT / "model" / "params" / "tt.txt"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "allan"))
    parser.add_argument("--record", default=str(ROOT / "doc" / "allan.rst"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "allan.png"))
    parser.add_argument("--hours", type=float, default=RECORD_S / 3600)
    arguments = parser.parse_args(argv[1:])
    source = f"{Path(arguments.params).relative_to(ROOT) if Path(arguments.params).is_relative_to(ROOT) else arguments.params}"
    run = None
    try:
        ticks_path, run = simulate(Path(arguments.params), Path(arguments.folder), arguments.hours * 3600, SEED)
        adev = overlapping_adev(read_ticks(ticks_path), TAUS)
    except (AllanError, model_bench.ModelError, OSError) as error:
        record(arguments.record, {}, run, source, failure=str(error))
        print(f"allan: {error}", file=sys.stderr)
        return 1
    record(arguments.record, adev, run, source)
    plot(arguments.plot, adev, run)
    for tau in TAUS:
        print(f"adev_{tau}s_ppm = {adev[tau] * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
