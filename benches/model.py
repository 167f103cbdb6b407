#!/usr/bin/env python3
# ==============================================================================
# model.py    Fit of the real-number model and its ring check
# ==============================================================================

import math
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import box  # noqa: E402
import jitter  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import ringnet  # noqa: E402
import spicerun  # noqa: E402
import trim  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

TEMP_REF       = 27.0
VDD_REF        = 1.8
FIT_TEMPS      = (0, 15, 27, 45, 70)
FIT_SUPPLIES   = (1.71, 1.89)
REST_TEMPS     = (0, 27, 70)
REST_CODES     = (32, 127)

# The TC path's share of the rest, at the reference temperature and where
# that path is strongest against the natives at every corner
TC_FIT_TEMPS   = (27, 70)

# Below this current gain the rests at the two TC codes differ by less
# than the transients resolve.
TC_MIN_GAIN    = 1.01
TC_SWEEP       = 15
DC_CODE        = 64
RANGES         = range(8)

TARGET_PERIOD  = 10.0e-3
STAGES         = 5
TARGET_FC      = 80
SECOND_STEP    = 40

# Check points: (temperature, supply, which code). The codes are the fitted
# point at tc 0, the second frequency code, and the fitted point at the top
# TC code. Each point moves one condition off the fitted point, except that
# the second frequency code rides on the low supply end.
CHECKS         = ((27, 1.8, 0), (0, 1.8, 0), (70, 1.8, 0), (27, 1.71, 1), (27, 1.89, 0), (27, 1.8, 2))

# The transient stage runs 1.2 to 10.5 times the leakage integral to the
# onset over the corners (fs at 0 C the longest), so its step is sized from
# three times that integral and its bound is ten times that.
REST_GUESS     = 3.0

# Each ring run is bounded at 10 model periods, so a gross miss still ends
# with a measured period.
RING_MARGIN    = 2.5

# The fits read each sweep only up to the boost onset, 0.25 to 0.43 V over
# the corners. Each sweep is coarse up to DC_TOP and is repeated at
# ONSET_STEP across the coarse step that holds the onset, so the onset is
# placed as finely as by a whole sweep at ONSET_STEP.
DC_TOP         = 0.7
DC_STEP        = 25e-3
ONSET_STEP     = 5e-3

SIMPSON        = 64
POLES_FROM_HZ  = 1e-5
FLICKER_BAND   = (1e-4, 1.0)


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def least_squares(rows, targets):
    """Coefficients that minimise the squared residual of rows . c = targets."""
    if len(rows) != len(targets) or not rows:
        raise ModelError(f"{len(rows)} rows against {len(targets)} targets")
    size = len(rows[0])
    if len(rows) < size:
        raise ModelError(f"{len(rows)} points cannot fit {size} coefficients")
    for row, target in zip(rows, targets):
        for value in list(row) + [target]:
            measure.number(value, "a fit value")
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * target for row, target in zip(rows, targets)) for i in range(size)]
    try:
        return noise.solve(matrix, vector)
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


def polynomial(xs, ys, degree):
    """Coefficients c0, c1, ... of a least-squares polynomial in x."""
    return least_squares([[x ** power for power in range(degree + 1)] for x in xs], ys)


def branch_fit(volts, currents, top):
    """(ln I0, fall, bend) of ln I = ln I0 - fall V - bend V^2 over 0 to top."""
    measure.positive(top, "the boost onset")
    points = [(volt, current) for volt, current in zip(volts, currents) if volt <= top]
    if len(points) < 5:
        raise ModelError(f"{len(points)} sweep points below the onset at {top:.3g} V")
    for volt, current in points:
        if measure.number(current, "a branch current") <= 0:
            raise ModelError(f"the branch current is {current:.3g} A at {volt:.3g} V")
    log_zero, fall, bend = least_squares([[1.0, -volt, -volt * volt] for volt, _ in points],
                                         [math.log(current) for _, current in points])
    return log_zero, fall, bend


def leak_integral(volts, currents, top):
    """Integral of dV / I from 0 to top, trapezoidal on the sweep."""
    return box.ramp_time(volts, currents, top, 1.0)


def difference(total, base, count):
    """Per-unit current of a branch from a sweep with count units less one without."""
    if len(total) != len(base):
        raise ModelError(f"{len(total)} points against {len(base)}")
    return [(high - low) / count for high, low in zip(total, base)]


# ------------------------------------------------------------------------------
# The model's equations, as in model/timer_model.sv
# ------------------------------------------------------------------------------

def branch(params, prefix, current, volts, dt, dv):
    exponent = (params[f"{prefix}_temp"] * dt + params[f"{prefix}_temp_2"] * dt * dt
                + params[f"{prefix}_supply"] * dv
                - (params[f"{prefix}_fall"] + params[f"{prefix}_fall_temp"] * dt
                   + params[f"{prefix}_fall_temp_2"] * dt * dt) * volts
                - params[f"{prefix}_bend"] * volts * volts)
    return current * math.exp(exponent)


def node_current(params, volts, dt, dv, tc, rng):
    return (params[f"range_units_{rng}"] * branch(params, "native", params["i_native"], volts, dt, dv)
            + tc * branch(params, "pmos", params["i_pmos"], volts, dt, dv))


def capacitance(params, fc):
    return params["c_zero"] + fc * params["c_unit"]


def onset(params, dt, dv):
    return (params["boost_onset"] + params["boost_onset_temp"] * dt
            + params["boost_onset_temp_2"] * dt * dt + params["boost_onset_supply"] * dv)


def leak_part(params, temp, vdd, tc, rng):
    """Integral of dV / I(V) to the onset, Simpson's rule."""
    dt, dv = temp - params["temp_ref"], vdd - params["vdd_ref"]
    top = onset(params, dt, dv)
    step = top / SIMPSON
    total = 0.0
    for point in range(SIMPSON + 1):
        weight = 1.0 if point in (0, SIMPSON) else (4.0 if point % 2 else 2.0)
        total += weight / node_current(params, point * step, dt, dv, tc, rng)
    return total * step / 3.0


def rest_part(params, temp, vdd, tc, rng, fc):
    dt, dv = temp - params["temp_ref"], vdd - params["vdd_ref"]
    scale = params["rest_time"] * math.exp(params["rest_time_temp"] * dt + params["rest_time_temp_2"] * dt * dt
                                           + params["rest_time_supply"] * dv)
    power = params["rest_power"] + params["rest_power_temp"] * dt + params["rest_power_temp_2"] * dt * dt
    return scale * pace(params, temp, vdd, 0, rng, fc) ** power * tc_share(params, temp, vdd, tc, rng, fc)


def tc_share(params, temp, vdd, tc, rng, fc):
    """Factor on the rest for the current a TC code adds at the onset."""
    dt, dv = temp - params["temp_ref"], vdd - params["vdd_ref"]
    top = onset(params, dt, dv)
    ratio = node_current(params, top, dt, dv, 0, rng) / node_current(params, top, dt, dv, tc, rng)
    power = (params["rest_power_tc"] + params["rest_power_tc_temp"] * dt
             + params["rest_power_tc_cap"] * math.log(capacitance(params, fc) / capacitance(params, 127)))
    return ratio ** power


def pace(params, temp, vdd, tc, rng, fc):
    """C / I(onset) over the reference pace."""
    dt, dv = temp - params["temp_ref"], vdd - params["vdd_ref"]
    current = node_current(params, onset(params, dt, dv), dt, dv, tc, rng)
    return capacitance(params, fc) / (current * params["rest_pace"])


def stage_seconds(params, temp, vdd, tc, rng, fc):
    return capacitance(params, fc) * leak_part(params, temp, vdd, tc, rng) + rest_part(params, temp, vdd, tc, rng, fc)


def code_for(params, target, temp, vdd, tc, rng):
    """Frequency code, unrounded, whose period is target, or None outside the array."""
    periods = [STAGES * stage_seconds(params, temp, vdd, tc, rng, fc) for fc in range(128)]
    if any(high <= low for low, high in zip(periods, periods[1:])):
        raise ModelError(f"the model's period does not rise with the frequency code at range {rng}")
    if not periods[0] <= target <= periods[-1]:
        return None
    high = next(fc for fc, period in enumerate(periods) if period >= target)
    if high == 0:
        return 0.0
    return high - 1 + (target - periods[high - 1]) / (periods[high] - periods[high - 1])


def pick_range(params, temp, vdd, tc):
    """Range whose 10 ms code lies nearest TARGET_FC, inside the array."""
    best = None
    for rng in RANGES:
        code = code_for(params, TARGET_PERIOD, temp, vdd, tc, rng)
        if code is not None and (best is None or abs(code - TARGET_FC) < abs(best[1] - TARGET_FC)):
            best = (rng, code)
    if best is None:
        raise ModelError("no range reaches 10 ms inside the array")
    return best[0], int(round(best[1]))


def second_code(code):
    return code - SECOND_STEP if code >= 64 else code + SECOND_STEP


# ------------------------------------------------------------------------------
# Error figures
# ------------------------------------------------------------------------------

def signed_error_pct(model, transistor):
    model = measure.positive(model, "the model period")
    transistor = measure.positive(transistor, "the transistor period")
    return 100.0 * (model - transistor) / transistor


def worst_error_pct(errors):
    """Largest magnitude of the signed errors."""
    if not errors:
        raise ModelError("no check points")
    return max(abs(measure.number(error, "a signed error")) for error in errors)


def point_name(temp, vdd, fc, tc=0):
    code = f"tc{tc}_fc{fc}" if tc else f"fc{fc}"
    return f"error_{temp:g}c_{vdd:.2f}v_{code}_pct".replace(".", "v", 1)


# ------------------------------------------------------------------------------
# Noise levels
# ------------------------------------------------------------------------------

def flicker_coefficient(freqs, spectrum, band=FLICKER_BAND):
    """B of W + B / f over the band, each point weighted by its own level."""
    low, high = band
    points = [(frequency, value) for frequency, value in zip(freqs, spectrum) if low <= frequency <= high]
    if len(points) < 4:
        raise ModelError(f"{len(points)} .noise points between {low:g} and {high:g} Hz; the sweep must reach {low:g} Hz")
    if min(value for _, value in points) <= 0:
        raise ModelError("the .noise density is not positive in the flicker band")
    _, coefficient = least_squares([[1.0 / value, 1.0 / (frequency * value)] for frequency, value in points],
                                   [1.0] * len(points))
    return max(0.0, coefficient)


def flicker_level(path_coefficients, path_currents, inverter_coefficient, slope, stage):
    """h-1 of the fractional stage time.

    The path's excess is taken as one slow current error along the ramp, so
    its B / I^2 is averaged over points equal in time. The inverter's is a
    trip-point error, turned into time by the node's slope over the
    inverter's decision window.
    """
    if len(path_coefficients) != len(path_currents) or not path_currents:
        raise ModelError(f"{len(path_coefficients)} flicker fits against {len(path_currents)} currents")
    path = sum(coefficient / measure.positive(current, "a path current") ** 2
               for coefficient, current in zip(path_coefficients, path_currents)) / len(path_currents)
    inverter = inverter_coefficient / (measure.positive(slope, "the node's slope")
                                       * measure.positive(stage, "the stage time")) ** 2
    return path + inverter


def allan_floor_ppm(level):
    """Allan deviation of flicker frequency noise, sqrt(2 ln 2 h-1)."""
    if measure.number(level, "the flicker level") < 0:
        raise ModelError(f"negative flicker level {level}")
    return 1e6 * math.sqrt(2 * math.log(2) * level)


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

NOTES = {
    "temp_ref":           "C, reference of every fit",
    "vdd_ref":            "V",
    "c_zero":             "F, node capacitance at fc 0, AC at half the onset",
    "c_unit":             "F, from fc 127 less fc 0",
    "i_native":           "A, reference range at 0 V, DC node sweeps",
    "native_temp":        "1/C, ln I at 0 V over the fit temperatures",
    "native_temp_2":      "1/C^2",
    "native_supply":      "1/V, ln I at 0 V over the fit supplies",
    "native_fall":        "1/V, fall of ln I along the ramp",
    "native_fall_temp":   "1/V/C",
    "native_fall_temp_2": "1/V/C^2",
    "native_bend":        "1/V^2",
    "i_pmos":             "A, one TC unit at 0 V, tc 15 sweep less tc 0 over 15",
    "boost_onset":        "V, node where o1 falls through 0.9 vdd, DC",
    "boost_onset_temp":   "V/C",
    "boost_onset_temp_2": "V/C^2",
    "boost_onset_supply": "V/V",
    "rest_time":          "s, rest past the onset at the reference pace, one-stage transients",
    "rest_time_temp":     "1/C, ln of the rest at fc 127 over 0, 27 and 70 C",
    "rest_time_temp_2":   "1/C^2",
    "rest_time_supply":   "1/V, from the fc 127 transients at 1.71 and 1.89 V",
    "rest_pace":          "s/V, C / I(onset) at fc 127, 27 C",
    "rest_power":         "power of the pace, from fc 32 and fc 127",
    "rest_power_temp":    "1/C",
    "rest_power_temp_2":  "1/C^2",
    "rest_power_tc":      "power of I(onset, tc 0) / I(onset, tc), tc 15 against tc 0 at fc 127, 27 C",
    "rest_power_tc_temp": "1/C, from the same at 70 C",
    "rest_power_tc_cap":  "per ln C / C(127), from the same at fc 32",
    "white_charge":       "C, white stage variance times C Vonset, .noise",
    "flicker_level":      "h-1 of the fractional stage time, .noise down to 0.1 mHz",
}


def write_params(path, params, heading):
    lines = [f"# {line}" for line in heading] + [""]
    for name, value in params.items():
        note = NOTES.get(name, "")
        if name.startswith("range_units_"):
            note = "reference range's leakage integral over this range's, 27 C"
        lines.append(f"{name:<20} {value:<24.10g} # {note}" if note else f"{name:<20} {value:.10g}")
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

def onset_file(file):
    return file.replace(".txt", "_onset.txt")


def bracket_onset(coarse, fine, level):
    """Node voltage where the inverter falls through level, from the fine sweep.

    coarse and fine are (volts, inverter) of one node's two sweeps. The fine
    sweep must span exactly the coarse step that holds the crossing, which
    checks the bracket that ngspice worked out.
    """
    volts, inverter = coarse
    if len(volts) != len(inverter):
        raise ModelError(f"{len(volts)} node voltages against {len(inverter)} inverter values")
    steps = [index for index in range(1, len(volts)) if inverter[index - 1] >= level > inverter[index]]
    if not steps:
        raise ModelError(f"the inverter never falls through {level:.3g} V up to {volts[-1]:.3g} V")
    low, high = volts[steps[0] - 1], volts[steps[0]]
    fine_volts, fine_inverter = fine
    step = (fine_volts[-1] - fine_volts[0]) / max(len(fine_volts) - 1, 1)
    if abs(fine_volts[0] - low) > step / 2 or abs(fine_volts[-1] - high) > step / 2:
        raise ModelError(f"the onset sweep runs from {fine_volts[0]:.4g} to {fine_volts[-1]:.4g} V, "
                         f"not across the coarse step from {low:.4g} to {high:.4g} V")
    onset_at = box.dc_trip(fine_volts, fine_inverter, level)
    if onset_at is None:
        raise ModelError(f"the onset sweep from {low:.4g} to {high:.4g} V does not cross {level:.3g} V")
    return onset_at


class Bench:
    def __init__(self):
        self.folder, self.header, self.netlist, self.vdd = spicerun.environment()
        self.folders = {vdd: self.folder / f"stage_{vdd:.2f}".replace(".", "v") for vdd in (VDD_REF,) + FIT_SUPPLIES}
        self.pool = ThreadPoolExecutor(spicerun.simulations())
        self.walls = {}

    def timed(self, name, action, *args):
        started = time.monotonic()
        result = action(*args)
        self.walls[name] = self.walls.get(name, 0.0) + time.monotonic() - started
        return result

    def parallel(self, name, calls):
        """Results of the calls (action, *args), in order, as many at once as the bench may run."""
        started = time.monotonic()
        runs = [self.pool.submit(*call) for call in calls]
        try:
            results = [run.result() for run in runs]
        except BaseException:
            for run in runs:
                run.cancel()
            raise
        self.walls[name] = self.walls.get(name, 0.0) + time.monotonic() - started
        return results

    # --------------------------------------------------------------------------
    # Node sweeps
    # --------------------------------------------------------------------------

    def sweep_deck(self, vdd, name, title, runs, caps=()):
        """Node sweeps (file, temp, codes) in one ngspice run, and the node's C at caps.

        Each coarse sweep is followed by a fine one across the coarse step
        where the inverter falls through BOOST_ONSET vdd. The capacitances
        are read by AC at half the first sweep's onset, at its range and
        temperature, one for each frequency code in caps.
        """
        node, inverter = trim.stage_nodes(self.netlist)
        level = box.BOOST_ONSET * vdd
        text = box.head(title, self.header, self.netlist, vdd)
        text += f"ren vdd en {box.SOURCE_OHMS}\nvnode {node} 0 dc 0 ac 1\n"
        control = ["set num_threads=1", f"save i(vnode) v({inverter})"]
        for index, (file, temp, codes) in enumerate(runs):
            control += [f"option temp={temp}"] + box.set_codes(codes, vdd)
            control += [f"dc vnode 0 {DC_TOP} {DC_STEP}",
                        f"wrdata {file} i(vnode) v({inverter})",
                        f"meas dc coarse_{index} when v({inverter})={level} fall=1",
                        f"let from_{index} = floor(coarse_{index} / {DC_STEP}) * {DC_STEP}",
                        f"let to_{index} = from_{index} + {DC_STEP}",
                        f'set onset_from = "$&from_{index}"',
                        f'set onset_to = "$&to_{index}"',
                        f"dc vnode $onset_from $onset_to {ONSET_STEP}",
                        f"wrdata {onset_file(file)} i(vnode) v({inverter})"]
            if caps and index == 0:
                control += [f"meas dc onset_at when v({inverter})={level} fall=1",
                            "let node_at = onset_at / 2",
                            "alter vnode dc = $&node_at"]
                for fc in caps:
                    control += box.set_codes(dict(codes, fc=fc), vdd)
                    control += [f"ac lin 1 {box.CAP_FREQUENCY:g} {box.CAP_FREQUENCY:g}",
                                f"let admittance_{fc} = imag(-i(vnode))",
                                f'echo "admittance_{fc} = $&admittance_{fc}"']
        lines = text.split("\n") + [".control"] + control + [".endc", ".end"]
        return spicerun.simulate(lines, self.folders[vdd] / f"{name}.sp")

    def sweep(self, vdd, file):
        """Coarse volts and currents of one sweep, and its onset from the fine sweep."""
        folder = self.folders[vdd]
        volts, (currents, inverter) = measure.read_columns(folder / file, 2)
        fine_volts, (_, fine_inverter) = measure.read_columns(folder / onset_file(file), 2)
        try:
            onset_at = bracket_onset((volts, inverter), (fine_volts, fine_inverter), box.BOOST_ONSET * vdd)
        except ModelError as error:
            raise ModelError(f"{folder / file}: {error}") from None
        return volts, currents, onset_at

    def caps_and_ranges(self, cap_codes):
        """Node capacitance at each code, and the leakage integral of every range at 27 C.

        The capacitances come from the range 0 sweep's deck, since the array
        switches leave the DC onset alone.
        """
        halves = (RANGES[:len(RANGES) // 2], RANGES[len(RANGES) // 2:])
        calls = []
        for codes in halves:
            runs = [(f"range_{rng}.txt", TEMP_REF, {"tc": 0, "rng": rng, "fc": DC_CODE}) for rng in codes]
            calls.append((self.sweep_deck, VDD_REF, f"dc_ranges_{codes[0]}_{codes[-1]}",
                          f"Node sweeps of ranges {codes[0]} to {codes[-1]}", runs,
                          cap_codes if codes[0] == 0 else ()))
        log = self.parallel("dc", calls)[0]
        caps = {fc: measure.capacitance(box.CAP_FREQUENCY, spicerun.printed(log, f"admittance_{fc}"))
                for fc in cap_codes}
        integrals = {}
        for rng in RANGES:
            volts, currents, onset_at = self.sweep(VDD_REF, f"range_{rng}.txt")
            integrals[rng] = leak_integral(volts, currents, onset_at)
            if integrals[rng] is None:
                raise ModelError(f"range {rng} stops charging below its onset")
        return caps, integrals

    def branches(self, rng):
        """Native and PMOS fits at every fit temperature and supply."""
        calls = []
        for temps in (FIT_TEMPS[:3], FIT_TEMPS[3:]):
            runs = [(f"t{temp}_tc{tc}.txt", temp, {"tc": tc, "rng": rng, "fc": DC_CODE})
                    for temp in temps for tc in (0, TC_SWEEP)]
            calls.append((self.sweep_deck, VDD_REF, f"dc_t{temps[0]}_{temps[-1]}_rng{rng}",
                          f"Node sweeps at {temps[0]} to {temps[-1]} C, range {rng}", runs))
        for vdd in FIT_SUPPLIES:
            runs = [(f"s_tc{tc}.txt", TEMP_REF, {"tc": tc, "rng": rng, "fc": DC_CODE}) for tc in (0, TC_SWEEP)]
            calls.append((self.sweep_deck, vdd, f"dc_supply_rng{rng}", f"Node sweeps at {vdd} V, range {rng}", runs))
        self.parallel("dc", calls)

        fits = {}
        for key, vdd, temp, prefix in ([(("t", temp), VDD_REF, temp, f"t{temp}") for temp in FIT_TEMPS]
                                       + [(("s", vdd), vdd, TEMP_REF, "s") for vdd in FIT_SUPPLIES]):
            volts, base, onset_at = self.sweep(vdd, f"{prefix}_tc0.txt")
            _, total, _ = self.sweep(vdd, f"{prefix}_tc{TC_SWEEP}.txt")
            fits[key] = {"onset": onset_at,
                         "native": branch_fit(volts, base, onset_at),
                         "pmos": branch_fit(volts, difference(total, base, TC_SWEEP), onset_at),
                         "integral": leak_integral(volts, base, onset_at)}
        return fits

    # --------------------------------------------------------------------------
    # Transients
    # --------------------------------------------------------------------------

    def handoff_times(self, vdd, name, temp, code_list, expected):
        """Release-to-trip times of stage 0 in the whole ring, handed over from stage 4.

        Stage 4 starts tripped with its node at the rail and is cleared as
        stage 0 is released, as in a handoff. The predecessor's reset lengthens
        the next stage by about 2 % at tt, which a stage released alone misses.
        """
        half = vdd / 2
        folder = self.folder / f"handoff_{vdd:.2f}".replace(".", "v")
        ring = "xring vdd 0 en0 en1 en2 en3 en4 trip0 trip1 trip2 trip3 trip4 " + " ".join(trim.CODE_PINS) + " ring\n"
        text = (f"Stage 0 after a handoff from stage 4 at {temp} C, {vdd} V\n"
                f".include {self.header}\n.include {self.netlist}\nvdd vdd 0 {vdd}\n" + box.code_sources()
                + f"ven0 en0_src 0 pwl(0 0 20u 0 {20e-6 + 10e-9:.8g} {vdd})\nren0 en0_src en0 {box.SOURCE_OHMS}\n"
                + f"ven4 en4_src 0 pwl(0 {vdd} 20u {vdd} {20e-6 + 10e-9:.8g} 0)\nren4 en4_src en4 {box.SOURCE_OHMS}\n"
                + "".join(f"ren{index} en{index} 0 {box.SOURCE_OHMS}\n" for index in (1, 2, 3))
                + "".join(f"ctrip{index} trip{index} 0 5f\n" for index in range(STAGES))
                + ring + f".ic v({ringnet.stage_net(self.netlist, 'xring', 'x', STAGES - 1)})={vdd}\n")
        control = ["set num_threads=1", f"option temp={temp}", "save en0 trip0", f"stop when v(trip0) > {half}"]
        control += box.release_trip_control(code_list, expected, vdd, "en0", "trip0")
        lines = text.split("\n") + [".control"] + control + [".endc", ".end"]
        log = spicerun.simulate(lines, folder / f"{name}.sp", benign=r"Eta0 = .* is negative", stops=True)
        return box.release_trip_times(log, len(code_list), half)

    def transients(self, rng, params, decks):
        """Release-to-trip times {(temp, vdd, tc, fc): seconds} of the decks given."""
        calls = []
        for temp, vdd, codes in decks:
            sets = [{"tc": tc, "rng": rng, "fc": fc} for tc, fc in codes]
            expected = [REST_GUESS * capacitance(params, fc) * leak_part(params, temp, vdd, tc, rng)
                        for tc, fc in codes]
            tcs = "_".join(str(tc) for tc in sorted({tc for tc, _ in codes}))
            calls.append((self.handoff_times, vdd, f"tran_{temp:g}c_tc{tcs}_rng{rng}", temp, sets, expected))
        times = {}
        for (temp, vdd, codes), measured in zip(decks, self.parallel("transients", calls)):
            for (tc, fc), seconds in zip(codes, measured):
                if seconds is None:
                    raise ModelError(f"stage 0 did not trip within its bound at {temp} C, {vdd} V, tc {tc}, fc {fc}")
                times[(temp, vdd, tc, fc)] = seconds
        return times


def transient_decks():
    """(temperature, supply, [(tc, fc)]) of each transient deck.

    The first deck holds the reference's two tc 0 codes alone, since the
    range pick needs no other.
    """
    low, high = REST_CODES
    decks = [(TEMP_REF, VDD_REF, [(0, low), (0, high)]),
            (TEMP_REF, VDD_REF, [(TC_SWEEP, fc) for fc in REST_CODES])]
    for temp in REST_TEMPS:
        if temp != TEMP_REF:
            codes = [(0, fc) for fc in REST_CODES]
            if temp in TC_FIT_TEMPS:
                codes.append((TC_SWEEP, high))
            decks.append((temp, VDD_REF, codes))
    decks += [(TEMP_REF, vdd, [(0, high)]) for vdd in FIT_SUPPLIES]
    return decks


def dc_fit(bench, rng, integrals, caps):
    """Every parameter that the DC sweeps and AC give, at range rng."""
    fits = bench.branches(rng)
    params = {"temp_ref": TEMP_REF, "vdd_ref": VDD_REF, "c_zero": caps[0], "c_unit": (caps[127] - caps[0]) / 127}

    dts = [temp - TEMP_REF for temp in FIT_TEMPS]
    for prefix in ("native", "pmos"):
        logs = [fits[("t", temp)][prefix][0] for temp in FIT_TEMPS]
        falls = [fits[("t", temp)][prefix][1] for temp in FIT_TEMPS]
        bends = [fits[("t", temp)][prefix][2] for temp in FIT_TEMPS]
        log_zero, slope, curve = polynomial(dts, logs, 2)
        fall, fall_slope, fall_curve = polynomial(dts, falls, 2)
        supplies = [VDD_REF] + list(FIT_SUPPLIES)
        supply_logs = [fits[("t", int(TEMP_REF))][prefix][0]] + [fits[("s", vdd)][prefix][0] for vdd in FIT_SUPPLIES]
        _, supply = polynomial([vdd - VDD_REF for vdd in supplies], supply_logs, 1)
        params[f"i_{prefix}"] = math.exp(log_zero)
        params.update({f"{prefix}_temp": slope, f"{prefix}_temp_2": curve, f"{prefix}_supply": supply,
                       f"{prefix}_fall": fall, f"{prefix}_fall_temp": fall_slope,
                       f"{prefix}_fall_temp_2": fall_curve, f"{prefix}_bend": sum(bends) / len(bends)})
    for code in RANGES:
        params[f"range_units_{code}"] = integrals[rng] / integrals[code]

    onsets = [fits[("t", temp)]["onset"] for temp in FIT_TEMPS]
    level, slope, curve = polynomial(dts, onsets, 2)
    supplies = [VDD_REF] + list(FIT_SUPPLIES)
    supply_onsets = [fits[("t", int(TEMP_REF))]["onset"]] + [fits[("s", vdd)]["onset"] for vdd in FIT_SUPPLIES]
    _, supply = polynomial([vdd - VDD_REF for vdd in supplies], supply_onsets, 1)
    params.update({"boost_onset": level, "boost_onset_temp": slope, "boost_onset_temp_2": curve,
                   "boost_onset_supply": supply})
    return params


def reference_fit(bench, rng, integrals, caps):
    """DC fit and the reference's tc 0 transients at range rng, and the range they pick."""
    params = dc_fit(bench, rng, integrals, caps)
    times = bench.transients(rng, params, transient_decks()[:1])
    return params, times, reference_pick(params, times, rng, caps)


def reference_pace(params, rng, caps):
    """C / I(onset) at the top rest code, 27 C and 1.8 V."""
    return caps[REST_CODES[-1]] / node_current(params, onset(params, 0.0, 0.0), 0.0, 0.0, 0, rng)


def rest_at(params, times, temp, rng, caps):
    """(power, ln scale) of the rest at one temperature, from its two tc 0 codes."""
    low, high = REST_CODES
    rests = {}
    for fc in REST_CODES:
        leak = caps[fc] * leak_part(params, temp, VDD_REF, 0, rng)
        rests[fc] = times[(temp, VDD_REF, 0, fc)] - leak
        if rests[fc] <= 0:
            raise ModelError(f"the transient at {temp} C, fc {fc} is shorter than its leakage integral")
    power = math.log(rests[high] / rests[low]) / math.log(caps[high] / caps[low])
    dt = temp - TEMP_REF
    current = node_current(params, onset(params, dt, 0.0), dt, 0.0, 0, rng)
    return power, math.log(rests[high]) - power * math.log(caps[high] / (current * params["rest_pace"]))


def reference_pick(params, times, rng, caps):
    """Range and code that the whole fit will pick, from the 27 C tc 0 transients.

    pick_range reads the model at 27 C, 1.8 V and tc 0 alone. There the
    rest's quadratics in temperature pass exactly through the 27 C power and
    scale, so no other transient can move the pick.
    """
    trial = dict(params, rest_pace=reference_pace(params, rng, caps))
    power, log_scale = rest_at(trial, times, TEMP_REF, rng, caps)
    trial.update(rest_time=math.exp(log_scale), rest_time_temp=0.0, rest_time_temp_2=0.0, rest_time_supply=0.0,
                 rest_power=power, rest_power_temp=0.0, rest_power_temp_2=0.0,
                 rest_power_tc=0.0, rest_power_tc_temp=0.0, rest_power_tc_cap=0.0)
    return pick_range(trial, TEMP_REF, VDD_REF, 0)


def rest_fit(params, times, rng, caps):
    """Power law of the stage past the onset in C / I(onset), from the transients.

    Two codes at each temperature give the power and the scale there. The
    supplies, run at the top code alone, give the scale's supply slope. The
    node capacitance at those codes is the measured one, not the array's line.
    """
    low, high = REST_CODES
    fitted = {"rest_pace": reference_pace(params, rng, caps)}
    trial = dict(params, rest_pace=fitted["rest_pace"])

    def capacitance(_, fc):
        return caps[fc]

    def pace(params, temp, vdd, tc, rng, fc):
        dt, dv = temp - params["temp_ref"], vdd - params["vdd_ref"]
        return caps[fc] / (node_current(params, onset(params, dt, dv), dt, dv, tc, rng) * params["rest_pace"])

    powers, logs = [], []
    for temp in REST_TEMPS:
        power, log_scale = rest_at(trial, times, temp, rng, caps)
        powers.append(power)
        logs.append(log_scale)
    dts = [temp - TEMP_REF for temp in REST_TEMPS]
    log_scale, slope, curve = polynomial(dts, logs, 2)
    fitted.update(dict(zip(("rest_power", "rest_power_temp", "rest_power_temp_2"), polynomial(dts, powers, 2))))
    fitted.update({"rest_time": math.exp(log_scale), "rest_time_temp": slope, "rest_time_temp_2": curve})

    supply_logs = [log_scale]
    for vdd in FIT_SUPPLIES:
        leak = capacitance(params, high) * leak_part(params, TEMP_REF, vdd, 0, rng)
        rest = times[(TEMP_REF, vdd, 0, high)] - leak
        if rest <= 0:
            raise ModelError(f"the transient at {vdd} V is shorter than its leakage integral")
        supply_logs.append(math.log(rest) - fitted["rest_power"] * math.log(pace(trial, TEMP_REF, vdd, 0, rng, high)))
    _, fitted["rest_time_supply"] = polynomial([0.0] + [vdd - VDD_REF for vdd in FIT_SUPPLIES], supply_logs, 1)

    # The rest follows the charging current more closely than the frequency
    # code's power says, so the current a TC code adds has its own power,
    # from the top TC code against tc 0. That power moves with the node's C
    # (both codes at 27 C) and with temperature (fc 127 at 70 C).
    powers = {}
    for temp in TC_FIT_TEMPS:
        dt = temp - TEMP_REF
        top = onset(params, dt, 0.0)
        gain = node_current(params, top, dt, 0.0, TC_SWEEP, rng) / node_current(params, top, dt, 0.0, 0, rng)
        if gain < TC_MIN_GAIN:
            raise ModelError(f"tc {TC_SWEEP} adds {100 * (gain - 1):.3g} % to the onset current at {temp} C, "
                             "too little to fit its share of the rest")
        for fc in (REST_CODES if temp == TEMP_REF else (high,)):
            rests = []
            for tc in (0, TC_SWEEP):
                leak = capacitance(params, fc) * leak_part(params, temp, VDD_REF, tc, rng)
                rests.append(times[(temp, VDD_REF, tc, fc)] - leak)
                if rests[-1] <= 0:
                    raise ModelError(f"the transient at {temp} C, tc {tc}, fc {fc} is shorter than its leakage integral")
            powers[(temp, fc)] = math.log(rests[0] / rests[1]) / math.log(gain)
    hot = TC_FIT_TEMPS[-1]
    fitted["rest_power_tc"] = powers[(TEMP_REF, high)]
    fitted["rest_power_tc_temp"] = (powers[(hot, high)] - powers[(TEMP_REF, high)]) / (hot - TEMP_REF)
    fitted["rest_power_tc_cap"] = ((powers[(TEMP_REF, high)] - powers[(TEMP_REF, low)])
                                   / math.log(capacitance(params, high) / capacitance(params, low)))
    return fitted


def noise_levels(bench, params, codes):
    """White charge and flicker level from .noise of one stage at the check codes."""
    folder = bench.folder / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = jitter.estimate(folder, bench.header, bench.netlist, bench.vdd, float(bench.temp), codes)
    except noise.MeasureError as error:
        raise ModelError(f"noise: {error}") from None
    if jitter.PATH_SWEEP[0] > FLICKER_BAND[0] or jitter.INVERTER_SWEEP[0] > FLICKER_BAND[0]:
        raise ModelError(f"the .noise sweeps start above {FLICKER_BAND[0]:g} Hz")

    text = (folder / "noise.log").read_text()
    currents = noise.read_values(text, [f"current_{index:02d}" for index in range(jitter.NOISE_POINTS)])
    coefficients, path_currents = [], []
    for index in range(jitter.NOISE_POINTS):
        freqs, (spectrum,) = noise.read_spectrum(folder / f"path_{index:02d}.dat")
        coefficients.append(flicker_coefficient(freqs, spectrum))
        path_currents.append(currents[f"current_{index:02d}"])
    freqs, (_, referred) = noise.read_spectrum(folder / "inverter.dat", 2)
    inverter = flicker_coefficient(freqs, referred)

    tc, rng, fc = codes
    temp = float(bench.temp)
    stage = stage_seconds(params, temp, bench.vdd, tc, rng, fc)
    level = flicker_level(coefficients, path_currents, inverter, figures["window_slope_v_s"], stage)

    # white part of the path, per stage, against the model's own stage time
    white_sigma = figures["white_ppm"] * 1e-6 * math.sqrt(STAGES) * figures["stage_time_ms"] * 1e-3 / stage
    dt, dv = temp - TEMP_REF, bench.vdd - VDD_REF
    charge = capacitance(params, fc) * onset(params, dt, dv)
    return white_sigma ** 2 * charge, level, figures


# ------------------------------------------------------------------------------
# The model in Icarus and the ring on transistors
# ------------------------------------------------------------------------------

def compile_model(folder):
    out = folder / "model_tester.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(out), str(ROOT / "benches" / "model_tester.sv"),
                            str(ROOT / "model" / "timer_model.sv")], capture_output=True, text=True)
    if built.returncode != 0:
        raise ModelError(f"iverilog failed: {built.stderr.strip()}")
    return out


def model_period(vvp, params_path, temp, vdd, codes, periods=2):
    tc, rng, fc = codes
    done = subprocess.run(["vvp", "-n", str(vvp), f"+timer_params={params_path}", "+timer_noise=0",
                           f"+vdd={vdd}", f"+temp={temp}", f"+tc={tc}", f"+rng={rng}", f"+fc={fc}",
                           f"+periods={periods}"], capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise ModelError(f"the model failed at {temp} C, {vdd} V: {(done.stdout + done.stderr).strip()}")
    try:
        return spicerun.printed(done.stdout, "period_s")
    except spicerun.RunError as error:
        raise ModelError(f"the model at {temp} C, {vdd} V: {error}") from None


def ring_period(ring_bench, temp, vdd, codes, expected):
    tc, rng, fc = codes
    name = point_name(temp, vdd, fc, tc).replace("error_", "ring_").removesuffix("_pct")
    try:
        period, counts = trim.trimmed_period(ring_bench, name, {"tc": tc, "rng": rng, "fc": fc}, temp, vdd,
                                             RING_MARGIN * expected)
    except trim.BenchError as error:
        raise ModelError(str(error)) from None
    return name, period, counts


def corner_temperature(header):
    """The corner's temperature, from the .temp line of signoff's header."""
    found = re.findall(r"(?im)^\.temp\s+(\S+)", Path(header).read_text())
    if len(found) != 1:
        raise ModelError(f"{header} holds {len(found)} .temp lines, one expected")
    try:
        return float(found[0])
    except ValueError:
        raise ModelError(f"{header}: .temp {found[0]!r} is not a number") from None


def shown(folder):
    """A run folder relative to the project, where it lies inside it."""
    folder = Path(folder).resolve()
    return str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else str(folder)


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT, capture_output=True,
                          text=True)
    return done.stdout.strip() if done.returncode == 0 else "outside git"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    started = time.monotonic()
    bench = Bench()
    bench.temp = corner_temperature(bench.header)
    caps, integrals = bench.caps_and_ranges(sorted({0, 127} | set(REST_CODES)))

    # First range from the leakage integral alone, then from the DC fit and
    # the 27 C transients. A refit repeats only those, before the other
    # transients run.
    guess = min(RANGES, key=lambda rng: abs(math.log(STAGES * REST_GUESS * (caps[0] + DC_CODE * (caps[127] - caps[0]) / 127)
                                                    * integrals[rng] / TARGET_PERIOD)))
    fitted = guess
    params, times, (rng, fc) = reference_fit(bench, fitted, integrals, caps)
    if rng != fitted:
        print(f"model: refitting at range {rng}, the first fit ran at range {fitted}", file=sys.stderr)
        fitted = rng
        params, times, _ = reference_fit(bench, fitted, integrals, caps)
    times.update(bench.transients(fitted, params, transient_decks()[1:]))
    params.update(rest_fit(params, times, fitted, caps))
    rng, fc = pick_range(params, TEMP_REF, VDD_REF, 0)
    codes = [(0, rng, fc), (0, rng, second_code(fc)), (TC_SWEEP, rng, fc)]

    white, level, noise_figures = bench.timed("noise", noise_levels, bench, params, codes[0])
    params["white_charge"] = white
    params["flicker_level"] = level

    params_path = bench.folder / "timer_params.txt"
    write_params(params_path, params, [
        "Generated by benches/model.py, the model bench; do not edit.",
        f"Run: {shown(bench.folder)}, revision {revision()}, ring {'extracted' if ringnet.is_flat(ringnet.ring_body(bench.netlist)) else 'schematic'}.",
        f"Fitted at range {fitted}, tc 0, from one-stage DC sweeps, AC, transients and .noise."])

    # check points
    vvp = compile_model(bench.folder)
    ring_bench = trim.Bench()
    models = [model_period(vvp, params_path, temp, vdd, codes[which]) for temp, vdd, which in CHECKS]
    rings = []
    for name, period, counts in bench.parallel("ring", [(ring_period, ring_bench, temp, vdd, codes[which], model)
                                                        for (temp, vdd, which), model in zip(CHECKS, models)]):
        trim.print_handoffs(name, counts)
        rings.append(period)
    bench.pool.shutdown()
    errors, figures = {}, {}
    for (temp, vdd, which), model, ring in zip(CHECKS, models, rings):
        point = codes[which]
        name = point_name(temp, vdd, point[2], point[0])
        errors[name] = signed_error_pct(model, ring)
        figures[name.replace("error_", "ring_").replace("_pct", "_ms")] = ring * 1e3
        figures[name.replace("error_", "model_").replace("_pct", "_ms")] = model * 1e3
        print(f"model: {temp} C {vdd} V fc {point[2]}: model {model * 1e3:.4f} ms, ring {ring * 1e3:.4f} ms, "
              f"{errors[name]:+.3f} %", file=sys.stderr)

    dt = 0.0
    boost = rest_part(params, TEMP_REF, VDD_REF, *codes[0])
    stage = stage_seconds(params, TEMP_REF, VDD_REF, *codes[0])
    print("# model: real-number model against the ring on transistors from one forced token")
    print(f"period_error_pct = {worst_error_pct(list(errors.values())):.4g}")
    print(f"boost_ms = {boost * 1e3:.5g}")
    print(f"boost_share_pct = {100 * boost / stage:.4g}")
    for name, value in errors.items():
        print(f"{name} = {value:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"range_code = {rng}")
    print(f"fc_code = {codes[0][2]}")
    print(f"fc_second = {codes[1][2]}")
    capacitance_at = capacitance(params, codes[0][2])
    sigma = math.sqrt(white / (capacitance_at * onset(params, dt, 0.0)))
    print(f"white_stage_ppm = {1e6 * sigma:.4g}")
    print(f"white_period_ppm = {1e6 * sigma / math.sqrt(STAGES):.4g}")
    print(f"flicker_level = {level:.4g}")
    print(f"flicker_floor_ppm = {allan_floor_ppm(level):.4g}")
    print(f"noise_temp_c = {bench.temp:g}")
    for name, seconds in bench.walls.items():
        print(f"wall_{name}_s = {seconds:.1f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_children_s = {used.ru_utime + used.ru_stime:.1f}")
    print(f"wall_total_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, box.BoxError, spicerun.RunError, measure.MeasureError, trim.BenchError,
            ringnet.NetlistError, noise.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
