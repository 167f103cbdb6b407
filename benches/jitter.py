# ==============================================================================
# jitter.py    Period jitter estimate from .noise of one stage
# ==============================================================================
#
# ngspice has no periodic noise analysis and its devices are silent in
# transient, so period_ppm is an estimate: .noise of the charging node at
# fixed node voltages along the ramp, integrated over the time spent at each.

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringnet  # noqa: E402
import noise  # noqa: E402
import spicerun  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

TC_CODE         = 8
RANGE_CODE      = 3
FREQUENCY_CODE  = 64

SWEEP_STEP      = 5e-3      # V, node sweep for I(V) and the trip point
NOISE_POINTS    = 16        # node voltages with .noise, equal in stage time
CAP_FREQUENCY   = 1e6       # Hz, above the inverter's gain, below the array's RC

# The sweeps start low enough for a stage time of 20 s over RECORD_PERIODS
# periods. The stage time at the bench's fixed codes reaches 0.4 s at ss_cold.
PATH_SWEEP      = (1e-5, 1e6)
INVERTER_SWEEP  = (1e-5, 1e8)
PER_DECADE      = 10
RECORD_PERIODS  = 1000      # sets the lowest flicker frequency
WHITE_LOBES     = 20        # white floor read at 20 / Ts
SOURCE_OHMS     = 1e3
TRIP_LOAD       = 5e-15     # F, a handoff latch input


def code_bits(name, value, width):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(width)}


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

CODES = (TC_CODE, RANGE_CODE, FREQUENCY_CODE)


def circuit(header, netlist, vdd, codes=CODES):
    tc, rng, fc = codes
    levels = code_bits("tc", tc, 4) | code_bits("rng", rng, 3) | code_bits("fc", fc, 7)
    levels["en"] = 1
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
    lines += ["",
              "* stage 0 of the ring with the shared bias and decoder, charging",
              ringnet.one_stage(netlist),
              "xstage vdd 0 en trip tc0 tc1 tc2 tc3 rng0 rng1 rng2 fc0 fc1 fc2 fc3 fc4 fc5 fc6 trim_stage",
              f"ctrip trip 0 {TRIP_LOAD:g}",
              "",
              "* node forced through a sense source, current out as 1 V/A",
              f"vsense {ringnet.stage_net(netlist, 'xstage', 'x')} force 0",
              "vforce force 0 dc 0 ac 1",
              "hsense sense 0 vsense 1"]
    return lines


def sweep_deck(header, netlist, vdd, folder, codes=CODES):
    control = [".control",
               "set num_threads=1",
               f"dc vforce 0 {vdd} {SWEEP_STEP:g}",
               f"wrdata {folder / 'sweep.dat'} i(vsense) v(trip)",
               ".endc"]
    return ["jitter: charging current and trip point of one stage"] + circuit(header, netlist, vdd, codes) + [""] + control + [".end"]


def noise_deck(header, netlist, vdd, folder, volts, regeneration, codes=CODES):
    control = [".control", "set num_threads=1"]
    for index, volt in enumerate(volts):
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
    control += ["",
                "* threshold inverter where regeneration sets in",
                f"alter vforce dc={regeneration:.6g}",
                "op",
                f"let inverter_bias = v({ringnet.stage_net(netlist, 'xstage', 'o1')})",
                "print inverter_bias",
                f"noise v({ringnet.stage_net(netlist, 'xstage', 'o1')}) vforce dec {PER_DECADE} {INVERTER_SWEEP[0]:g} {INVERTER_SWEEP[1]:g}",
                f"setplot noise{2 * len(volts) + 1}",
                f"wrdata {folder / 'inverter.dat'} onoise_spectrum inoise_spectrum",
                ".endc"]
    return ["jitter: .noise of one stage along its ramp"] + circuit(header, netlist, vdd, codes) + [""] + control + [".end"]


def simulate(lines, deck):
    try:
        return spicerun.simulate(lines, deck, sparse=True)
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


def main():
    return spicerun.bench_main("jitter", run, (noise.MeasureError, ringnet.NetlistError),
                               "# period_ppm and its parts are estimates from .noise and the ramp's slopes")


def run(folder, header, netlist, vdd, codes=CODES):

    # I(V) and the trip point, from a DC sweep of the held node
    simulate(sweep_deck(header, netlist, vdd, folder, codes), folder / "sweep.sp")
    swept, (sensed, trips) = noise.read_columns(folder / "sweep.dat", 2)
    highest = max(trips)
    if highest < vdd / 2:
        raise noise.MeasureError(f"trip never passes {vdd / 2:g} V (at most {highest:.3g} V) with the node swept to {vdd:g} V")
    trip = noise.first_rise(swept, trips, vdd / 2)
    if trip < 10 * SWEEP_STEP:
        raise noise.MeasureError(f"the stage trips at {trip * 1e3:.3g} mV, so it has no ramp to integrate")
    volts = [volt for volt in swept if volt <= trip]
    currents = noise.positive([current for volt, current in zip(swept, sensed) if volt <= trip], "the charging current")

    # The path is integrated only up to the smallest current. Beyond it the
    # boost carries the inverter's own noise into the node, which the
    # inverter term below already counts.
    regeneration, slow_current = noise.slowest_point(volts, currents)
    path_volts = [volt for volt in volts if volt <= regeneration]
    path_currents = currents[:len(path_volts)]
    if len(path_volts) < 10:
        raise noise.MeasureError(f"the charging current is smallest at {regeneration:.3g} V, too early for a ramp")

    # .noise along the ramp and at the regeneration point
    points = equal_time_points(path_volts, path_currents, NOISE_POINTS)
    text = simulate(noise_deck(header, netlist, vdd, folder, points, regeneration, codes), folder / "noise.sp")
    names = [f"{kind}_{index:02d}" for index in range(NOISE_POINTS) for kind in ("current", "cap")] + ["inverter_bias"]
    printed = noise.read_values(text, names)
    point_currents = noise.positive([printed[f"current_{index:02d}"] for index in range(NOISE_POINTS)], "the charging current")
    point_caps = noise.positive([printed[f"cap_{index:02d}"] for index in range(NOISE_POINTS)], "the node capacitance")

    # window of one stage
    caps = [noise.interpolate(points, point_caps, volt) for volt in volts]
    duration = noise.stage_time(volts, currents, caps)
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
    path_caps = caps[:len(path_volts)]
    white = [noise.interpolate(points, white_ratio, volt) * current for volt, current in zip(path_volts, path_currents)]
    excess = [[noise.interpolate(points, [row[column] for row in excess_ratio], volt) * current ** 2
               for column in range(len(freqs))] for volt, current in zip(path_volts, path_currents)]

    # inverter referred to the node
    freqs_inverter, (output, referred) = noise.read_spectrum(folder / "inverter.dat", 2)
    gain_squared = output[0] / referred[0]
    if gain_squared < 1:
        raise noise.MeasureError(f"the threshold inverter has a gain of {math.sqrt(gain_squared):.3g} at {regeneration:.3g} V")
    noise_rms = math.sqrt(noise.band_power(freqs_inverter, [value / gain_squared for value in output], low, INVERTER_SWEEP[1]))
    slow_cap = noise.interpolate(points, point_caps, regeneration)

    # stage variances, period in ppm
    white_part = noise.white_variance(path_volts, path_currents, path_caps, white)
    flicker_part = noise.flicker_variance(path_volts, path_currents, path_caps, freqs, excess, low, top)
    inverter_part = noise.inverter_variance(noise_rms, slow_cap, slow_current)
    total = white_part + flicker_part + inverter_part
    return {
        "tc_code":           codes[0],
        "rng_code":          codes[1],
        "fc_code":           codes[2],
        "vtrip_v":           trip,
        "regeneration_v":    regeneration,
        "start_current_na":  currents[0] * 1e9,
        "slow_current_na":   slow_current * 1e9,
        "cap_pf":            slow_cap * 1e12,
        "charge_fc":         noise.trapezoid(volts, caps) * 1e15,
        "stage_time_ms":     duration * 1e3,
        "shot_ratio":        white_ratio[0] / (2 * noise.ELECTRON),
        "inverter_gain":     math.sqrt(gain_squared),
        "inverter_noise_uv": noise_rms * 1e6,
        "white_ppm":         noise.period_ppm(white_part, duration),
        "flicker_ppm":       noise.period_ppm(flicker_part, duration),
        "inverter_ppm":      noise.period_ppm(inverter_part, duration),
        "period_ppm":        noise.period_ppm(total, duration),
    }


if __name__ == "__main__":
    sys.exit(main())
