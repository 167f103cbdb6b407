#!/usr/bin/env python3
# ==============================================================================
# plots.py    Datasheet curves from CI's trim bench results
# ==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CORNERS        = ("tt", "ss_cold", "ff_hot", "sf", "fs")
BOX_TEMPS      = (0, 15, 27, 40, 55, 70)
SUPPLIES       = (1.71, 1.8, 1.89)
NOMINAL_VDD    = 1.8
RAMP_CORNER    = "tt"
CODES          = ("tc_code", "rng_code", "fc_code")

# Small PNGs for the datasheet: 4 by 3 inches at 100 dpi
SIZE_IN        = (4.0, 3.0)
DPI            = 100

TICKS_MS       = (1, 2, 5, 10, 20, 50, 100)

FIGURE_LINE    = re.compile(r"^(\w+) = (.*)$")


class PlotError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading CI's results
# ------------------------------------------------------------------------------

def run_folder(out, corner):
    """The trim bench's one run folder at a corner."""
    folders = sorted(Path(out).glob(f"spec/trim/{corner}_*/"))
    if len(folders) != 1:
        raise PlotError(f"{out}: {len(folders)} trim run folders at {corner}, expected 1")
    return folders[0]


def read_figures(log):
    """Every 'name = number' line of a bench log."""
    log = Path(log)
    if not log.is_file():
        raise PlotError(f"{log} is missing")
    figures = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        found = FIGURE_LINE.match(line.strip())
        if not found:
            continue
        name, text = found.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{log}:{number}: {name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise PlotError(f"{log}:{number}: {name} is not finite")
        figures[name] = value
    return figures


def figure(figures, name, where):
    if name not in figures:
        raise PlotError(f"{where}: no {name}")
    return figures[name]


def positive(figures, name, where):
    value = figure(figures, name, where)
    if value <= 0:
        raise PlotError(f"{where}: {name} = {value} is not positive")
    return value


def supply_name(vdd):
    return f"supply_{vdd:.2f}".replace(".", "v") + "_ms"


def corner_curves(out, corner):
    """Box periods, supply periods and codes of one corner, in ms."""
    log = run_folder(out, corner) / "command.log"
    figures = read_figures(log)
    box = {temp: positive(figures, f"box_{temp}c_ms", log) for temp in BOX_TEMPS}
    supply = {vdd: positive(figures, supply_name(vdd), log) for vdd in SUPPLIES}
    codes = {name: int(figure(figures, name, log)) for name in CODES}
    return box, supply, codes


def supply_change(supply):
    """Period change from the nominal supply, in percent, at each supply."""
    nominal = supply[NOMINAL_VDD]
    return {vdd: 100 * (period - nominal) / nominal for vdd, period in supply.items()}


def read_ramp(out):
    """One stage's ramp from release: time (ms), node (V), inverter output (V)."""
    path = run_folder(out, RAMP_CORNER) / "charge_trip" / "ramp.txt"
    try:
        times, (enable, node, inverter) = measure.read_columns(path, 3)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    level = max(enable) / 2
    releases = measure.rising_edges(times, enable, level)
    if not releases:
        raise PlotError(f"{path}: the stage is never released")
    start = releases[0]
    kept = [index for index, time in enumerate(times) if time >= start]
    return ([1e3 * (times[index] - start) for index in kept],
            [node[index] for index in kept], [inverter[index] for index in kept])


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def new_axes(pyplot):
    figure, axes = pyplot.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.grid(True, which="both", linewidth=0.3)
    return figure, axes


def save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    print(f"{path}: {path.stat().st_size // 1024} kB")


def draw(out, folder):
    try:
        import matplotlib
    except ImportError:
        raise PlotError("missing Python package: matplotlib") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    curves = {corner: corner_curves(out, corner) for corner in CORNERS}
    times, node, inverter = read_ramp(out)
    folder = Path(folder)

    # period against temperature
    plot, axes = new_axes(pyplot)
    for corner, (box, _, _) in curves.items():
        axes.semilogy(BOX_TEMPS, [box[temp] for temp in BOX_TEMPS], marker="o", markersize=3, label=corner)
    axes.axhline(10.0, color="black", linewidth=0.6, linestyle="--")
    axes.set_yticks(TICKS_MS)
    axes.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Period (ms)")
    axes.legend(fontsize=7)
    save(pyplot, plot, folder / "period_temperature.png")

    # period against supply
    plot, axes = new_axes(pyplot)
    for corner, (_, supply, _) in curves.items():
        change = supply_change(supply)
        axes.plot(SUPPLIES, [change[vdd] for vdd in SUPPLIES], marker="o", markersize=3, label=corner)
    axes.set_xlabel("Supply (V)")
    axes.set_ylabel("Period change from 1.8 V (%)")
    axes.legend(fontsize=7)
    save(pyplot, plot, folder / "period_supply.png")

    # one stage's ramp
    codes = curves[RAMP_CORNER][2]
    plot, axes = new_axes(pyplot)
    axes.plot(times, node, label="charging node")
    axes.plot(times, inverter, label="threshold inverter")
    axes.set_xlabel("Time from release (ms)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title(f"{RAMP_CORNER}, 27 C, tc {codes['tc_code']} rng {codes['rng_code']} fc {codes['fc_code']}",
                   fontsize=8)
    axes.legend(fontsize=7)
    save(pyplot, plot, folder / "stage_ramp.png")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("out", help="signoff's build folder of the timer, after make signoff")
    parser.add_argument("folder", help="where the PNGs go")
    args = parser.parse_args(argv)
    draw(args.out, args.folder)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
