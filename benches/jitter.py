# ==============================================================================
# jitter.py    Period jitter estimate of one stage at the trimmed codes
# ==============================================================================
#
# ngspice has no periodic noise analysis and its devices are silent in
# transient, so period_ppm is an estimate: .noise of the charging path and of
# the threshold inverter, referred to time through one stage's transient at
# the codes that the trim chose.

import math
import os
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringnet  # noqa: E402
import noise  # noqa: E402
import spicerun  # noqa: E402

CODES_FILE = Path(__file__).resolve().parent / "trimmed_codes.toml"

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

TRIM_TEMP       = 27.0
TRIM_VDD        = 1.8
TARGET_PERIOD   = 10.0e-3

# Five times one stage released alone runs within 0.8 % of the trimmed ring's
# period at every process, so codes that miss 10 ms by more than the
# specification's 4 % and that belong to another ring.
CODES_TOLERANCE = 0.05

# The DC ramp to the trip runs within 1 % of the transient at every corner.
RAMP_TOLERANCE  = 0.05

SWEEP_STEP      = 5e-3      # V, node sweeps
NOISE_POINTS    = 16        # node voltages with .noise, equal in stage time
CAP_FREQUENCY   = 1e6       # Hz, above the inverter's gain, below the array's RC

# The record is 1000 periods, so the flicker integrals start at
# 1 / (1000 periods). The slowest stage, at ss_cold, is about 7 ms.
RECORD_PERIODS  = 1000
PATH_SWEEP      = (1e-5, 1e6)
INVERTER_SWEEP  = (1e-5, 1e8)
PER_DECADE      = 10
WHITE_LOBES     = 20        # white floor read at 20 / Ts
SOURCE_OHMS     = 1e3
TRIP_LOAD       = 5e-15     # F, a handoff latch input

# transient bound and step, in stage times predicted to the DC trip point
BOUND_STAGES    = 20
STAGE_STEPS     = 2000
RELEASE_AT      = 10e-6


def code_bits(name, value, width):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


def trimmed_codes(process, path=CODES_FILE):
    """(tc, rng, fc) that the closed-loop trim found at this process."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise noise.MeasureError(f"{path}: {error}") from None
    if process not in table:
        raise noise.MeasureError(f"{path} holds no codes for process {process!r}")
    entry = table[process]
    codes = []
    for name, width in (("tc", 4), ("rng", 3), ("fc", 7)):
        value = entry.get(name)
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << width:
            raise noise.MeasureError(f"{path}: {process}.{name} must be a {width}-bit code, not {value!r}")
        codes.append(value)
    return tuple(codes)


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def circuit(header, netlist, vdd, codes, enable="high"):
    tc, rng, fc = codes
    levels = code_bits("tc", tc, 4) | code_bits("rng", rng, 3) | code_bits("fc", fc, 7)
    lines = [f'.include "{header}"',
             f'.include "{netlist}"',
             "",
             "* KLU breaks .noise, so the default solver is asked for",
             ".option sparse",
             "",
             "* supply and static pins",
             f"vvdd vdd 0 {vdd}",
             f"vhigh high 0 {vdd}",
             "vlow  low  0 0"]
    lines += [f"r{pin:<5} {'high' if level else 'low':<4} {pin:<5} {SOURCE_OHMS:g}" for pin, level in levels.items()]
    lines += [f"ren    {enable} en {SOURCE_OHMS:g}",
              "",
              "* stage 0 of the ring with the shared bias and decoder",
              ringnet.one_stage(netlist),
              "xstage vdd 0 en trip tc0 tc1 tc2 tc3 rng0 rng1 rng2 fc0 fc1 fc2 fc3 fc4 fc5 fc6 trim_stage",
              f"ctrip trip 0 {TRIP_LOAD:g}"]
    return lines


def forced(netlist, hold):
    """The node forced through a sense source, current out as 1 V/A.

    hold: o1 held at the rail, so the boost stays off at any node voltage.
    """
    lines = ["",
             "* node forced through a sense source",
             f"vsense {ringnet.stage_net(netlist, 'xstage', 'x')} force 0",
             "vforce force 0 dc 0 ac 1",
             "hsense sense 0 vsense 1"]
    if hold:
        lines += ["", "* threshold inverter held off", f"vhold {ringnet.stage_net(netlist, 'xstage', 'o1')} vdd 0"]
    return lines


def trip_deck(header, netlist, vdd, temp, codes, folder):
    """Node sweep with the inverter free, then its input noise at the DC trip point."""
    o1 = ringnet.stage_net(netlist, "xstage", "o1")
    control = [".control",
               "set num_threads=1",
               f"option temp={temp}",
               f"dc vforce 0 {vdd} {SWEEP_STEP:g}",
               f"wrdata {folder / 'trip.dat'} i(vsense) v({o1})",
               f"meas dc dc_trip when v({o1})={vdd / 2} fall=1",
               "alter vforce dc=$&dc_trip",
               "op",
               f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
               f"let trip_cap = -imag(i(vsense)) / (2 * pi * {CAP_FREQUENCY:g})",
               "print trip_cap",
               f"noise v({o1}) vforce dec {PER_DECADE} {INVERTER_SWEEP[0]:g} {INVERTER_SWEEP[1]:g}",
               "setplot noise1",
               f"wrdata {folder / 'inverter.dat'} onoise_spectrum inoise_spectrum",
               ".endc"]
    return (["jitter: DC trip point and input noise of the threshold inverter"]
            + circuit(header, netlist, vdd, codes) + forced(netlist, hold=False) + [""] + control + [".end"])


def transient_deck(header, netlist, vdd, temp, codes, folder, name, predicted):
    """One stage released from its held state, stopped once it trips."""
    node = ringnet.stage_net(netlist, "xstage", "x")
    step = predicted / STAGE_STEPS
    lines = circuit(header, netlist, vdd, codes, enable="enable")
    lines += ["",
              "* release with a real edge",
              f"venable enable 0 pwl(0 0 {RELEASE_AT:g} 0 {RELEASE_AT + 10e-9:.8g} {vdd})"]
    control = [".control",
               "set num_threads=1",
               f"option temp={temp}",
               f"save v(en) v({node}) v(trip)",
               f"stop when v(trip) > {vdd / 2}",
               f"tran {step:.4g} {RELEASE_AT + BOUND_STAGES * predicted:.6g} 0 {step:.4g}",
               f"wrdata {folder / (name + '.dat')} v(en) v({node}) v(trip)",
               ".endc"]
    return [f"jitter: one stage released at {temp:g} C, {vdd:g} V"] + lines + [""] + control + [".end"]


def path_deck(header, netlist, vdd, temp, codes, folder, top, volts=None):
    """Node current with the inverter held off, swept to top, or .noise at volts."""
    control = [".control", "set num_threads=1", f"option temp={temp}"]
    if volts is None:
        control += [f"dc vforce 0 {top:.6g} {SWEEP_STEP:g}",
                    f"wrdata {folder / 'path.dat'} i(vsense)"]
    for index, volt in enumerate(volts or []):
        control += ["",
                    f"* point {index}",
                    f"alter vforce dc={volt:.6g}",
                    "op",
                    f"let current_{index:02d} = i(vsense)",
                    f"print current_{index:02d}",
                    f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                    f"let cap_{index:02d} = -imag(i(vsense)) / (2 * pi * {CAP_FREQUENCY:g})",
                    f"print cap_{index:02d}",
                    f"noise v(sense) vforce dec {PER_DECADE} {PATH_SWEEP[0]:g} {PATH_SWEEP[1]:g}",
                    f"setplot noise{2 * index + 1}",
                    f"wrdata {folder / f'path_{index:02d}.dat'} onoise_spectrum"]
    control.append(".endc")
    title = "jitter: charging current" if volts is None else "jitter: .noise of the charging path along the ramp"
    return [title] + circuit(header, netlist, vdd, codes) + forced(netlist, hold=True) + [""] + control + [".end"]


def simulate(lines, deck, stops=False):
    try:
        return spicerun.simulate(lines, deck, sparse=True, stops=stops)
    except spicerun.RunError as error:
        raise noise.MeasureError(str(error))


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def equal_time_points(volts, currents, count):
    """Node voltages that split the ramp's charging time into equal parts."""
    times = [0.0]
    for v0, v1, i0, i1 in zip(volts, volts[1:], currents, currents[1:]):
        times.append(times[-1] + (v1 - v0) * (1 / i0 + 1 / i1) / 2)
    return [noise.interpolate(times, volts, times[-1] * index / (count - 1)) for index in range(count)]


def released(folder, header, netlist, vdd, temp, codes, predicted, dc_trip=None):
    """stage_run figures of one stage released at temp and vdd."""
    folder.mkdir(parents=True, exist_ok=True)
    simulate(transient_deck(header, netlist, vdd, temp, codes, folder, "stage", predicted), folder / "stage.sp",
             stops=True)
    times, columns = noise.read_columns(folder / "stage.dat", 3)
    return noise.stage_run(times, columns, dc_trip, vdd)


def main():
    return spicerun.bench_main("jitter", run, (noise.MeasureError, ringnet.NetlistError),
                               "# period_ppm and its parts are estimates from .noise and a transient's slopes")


def run(folder, header, netlist, vdd):
    process = os.environ.get("SIGNOFF_PROCESS")
    if not process:
        raise noise.MeasureError("SIGNOFF_PROCESS is not set, so the trimmed codes cannot be chosen")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise noise.MeasureError("SIGNOFF_TEMP must hold the corner's temperature") from None
    codes = trimmed_codes(process)
    figures = estimate(folder, header, netlist, vdd, temp, codes)

    # the codes must still trim the ring that is being simulated
    if (temp, vdd) == (TRIM_TEMP, TRIM_VDD):
        trimmed = figures["period_ms"] * 1e-3
    else:
        stage = released(folder / "trim_check", header, netlist, TRIM_VDD, TRIM_TEMP, codes,
                         figures["stage_time_ms"] * 1e-3)
        trimmed = noise.STAGES * stage["stage"]
    if abs(trimmed / TARGET_PERIOD - 1) > CODES_TOLERANCE:
        raise noise.MeasureError(f"codes {codes} give five stages of {trimmed * 1e3:.3f} ms at {TRIM_TEMP:g} C, "
                                 f"{TRIM_VDD:g} V, not the trimmed 10 ms; {CODES_FILE.name} is out of date")
    return {"trimmed_period_ms": trimmed * 1e3} | figures


def estimate(folder, header, netlist, vdd, temp, codes):
    """Jitter figures of one stage at the codes given, at temp and vdd."""

    # DC trip point and the inverter's input noise there
    text = simulate(trip_deck(header, netlist, vdd, temp, codes, folder), folder / "trip.sp")
    printed = noise.read_values(text, ["dc_trip", "trip_cap"])
    dc_trip = printed["dc_trip"]
    swept, (sensed, _) = noise.read_columns(folder / "trip.dat", 2)
    ramp_volts = [volt for volt in swept if volt <= dc_trip]
    ramp_currents = noise.positive(sensed[:len(ramp_volts)], "the charging current below the DC trip point")
    predicted = noise.stage_time(ramp_volts, ramp_currents, [printed["trip_cap"]] * len(ramp_volts))

    # the stage as it runs
    stage = released(folder, header, netlist, vdd, temp, codes, predicted, dc_trip)

    # charging path with the inverter held off, up to the trip
    end = stage["end_v"]
    simulate(path_deck(header, netlist, vdd, temp, codes, folder, end + 4 * SWEEP_STEP), folder / "path.sp")
    swept, (sensed,) = noise.read_columns(folder / "path.dat", 1)
    volts = [volt for volt in swept if volt < end] + [end]
    currents = [noise.interpolate(swept, sensed, volt) for volt in volts]
    noise.positive(currents, "the charging current below the trip")
    points = equal_time_points(volts, currents, NOISE_POINTS)
    text = simulate(path_deck(header, netlist, vdd, temp, codes, folder, end, points), folder / "noise.sp")
    names = [f"{kind}_{index:02d}" for index in range(NOISE_POINTS) for kind in ("current", "cap")]
    printed_path = noise.read_values(text, names)
    point_currents = noise.positive([printed_path[f"current_{index:02d}"] for index in range(NOISE_POINTS)],
                                    "the charging current")
    point_caps = noise.positive([printed_path[f"cap_{index:02d}"] for index in range(NOISE_POINTS)],
                                "the node capacitance")
    caps = [noise.interpolate(points, point_caps, volt) for volt in volts]

    # record and window of one stage as the transient runs it. The path's
    # integrals hold only where the DC ramp runs as the transient does.
    duration = stage["stage"]
    ramp = noise.stage_time(volts, currents, caps)
    if abs(ramp / duration - 1) > RAMP_TOLERANCE:
        raise noise.MeasureError(f"the DC ramp to the trip takes {ramp * 1e3:.4g} ms against {duration * 1e3:.4g} ms "
                                 "in the transient")
    low = 1 / (RECORD_PERIODS * noise.STAGES * duration)
    top = WHITE_LOBES / duration
    if low < PATH_SWEEP[0] or top > PATH_SWEEP[1]:
        raise noise.MeasureError(f"the stage time {duration:.3g} s needs .noise from {low:.3g} to {top:.3g} Hz")

    # white and excess parts, as ratios to I and I^2 that vary slowly with V
    white_ratio, excess_ratio, freqs = [], [], None
    for index, current in enumerate(point_currents):
        freqs, (spectrum,) = noise.read_spectrum(folder / f"path_{index:02d}.dat")
        white, excess = noise.split_white(freqs, spectrum, top)
        white_ratio.append(white / current)
        excess_ratio.append([value / current ** 2 for value in excess])
    white = [noise.interpolate(points, white_ratio, volt) * current for volt, current in zip(volts, currents)]
    excess = [[noise.interpolate(points, [row[column] for row in excess_ratio], volt) * current ** 2
               for column in range(len(freqs))] for volt, current in zip(volts, currents)]

    # inverter input noise averaged over its decision window
    freqs_inverter, (_, referred) = noise.read_spectrum(folder / "inverter.dat", 2)
    window = stage["trip"] - stage["dc_cross"]
    inverter_rms = math.sqrt(noise.window_average(freqs_inverter, referred, window, low, INVERTER_SWEEP[1]))

    # stage variances, period in ppm
    white_part = noise.white_variance(volts, currents, caps, white)
    flicker_part = noise.flicker_variance(volts, currents, caps, freqs, excess, low, top, duration)
    inverter_part = (inverter_rms / stage["window_slope"]) ** 2
    total = white_part + flicker_part + inverter_part
    return {
        "tc_code":            codes[0],
        "rng_code":           codes[1],
        "fc_code":            codes[2],
        "stage_time_ms":      duration * 1e3,
        "period_ms":          noise.STAGES * duration * 1e3,
        "ramp_time_ms":       ramp * 1e3,
        "dc_trip_v":          dc_trip,
        "trip_node_v":        end,
        "window_ms":          window * 1e3,
        "window_slope_v_s":   stage["window_slope"],
        "cap_pf":             caps[-1] * 1e12,
        "charge_fc":          noise.trapezoid(volts, caps) * 1e15,
        "shot_ratio":         white_ratio[0] / (2 * noise.ELECTRON),
        "inverter_noise_uv":  inverter_rms * 1e6,
        "white_ppm":          noise.period_ppm(white_part, duration),
        "flicker_ppm":        noise.period_ppm(flicker_part, duration),
        "inverter_ppm":       noise.period_ppm(inverter_part, duration),
        "period_ppm":         noise.period_ppm(total, duration),
    }


if __name__ == "__main__":
    sys.exit(main())
