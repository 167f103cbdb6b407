#!/usr/bin/env python3
# ==============================================================================
# trim.py    Production trim of the timer and its trimmed figures
# ==============================================================================

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ringnet  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

TC_CODES       = range(16)
TC_TEMPS       = (0, 70)
TC_FC          = 64
TC_START       = 0
RANGE_FC       = 127
RANGE_BITS     = 3
SETTLE_TRIES   = 3
STAGES         = 5

# The engine keeps a range bit while the trial period at fc 127 is at least
# 110 reference cycles (RANGE_MIN_COUNT in rtl/trim_engine.sv).
RANGE_MIN_S    = 110 * 100e-6
BOX_TEMPS      = (0, 15, 27, 40, 55, 70)
SUPPLIES       = (1.71, 1.8, 1.89)
SEARCH_TEMP    = 27

STAGE_TIME_S   = 2.0e-3
STAGE_BOUND    = 200

# The trip edge is regenerative and is found only on the step after it
# starts, so the step is held to a fraction of a stage time.
STAGE_STEPS    = 500
# The engine ends a search in at most 12 periods: the wait for the first
# tick, three range trials, seven fine trials and the closing period. The
# run is bounded at 12 periods of 100 ms, the engine's limit on a fine trial.
# Its range trials may legally run to 6.55 s (a part that lands at rng 7),
# which the engine bench covers; here the longest search ends at about
# 150 ms (fs), and one that runs past the bound ends the bench with an
# error, never with a figure.
SEARCH_PERIODS = 12
TRIAL_LIMIT_S  = 0.1

# The search starts from one forced token on stage 3, so the first tick
# comes a stage time after start. Power-up is the start-up bench's.
SEARCH_TOKEN   = STAGES - 2

# Each box and supply run starts with stage 4 released and the others held
# discharged, the state of the ring at a tick, and ends at the fifth
# handoff, just after the next tick.
BOX_MARGIN     = 4.0

TIE_OHMS       = "10k"
EDGE           = "10n"

# Runs of the whole ring: at the default trapezoidal rule a single step can
# take a whole handoff and land the latches in another valid state. KLU
# solves the extracted ring's matrix in about three quarters of Sparse's time.
WHOLE_RING     = ".option method=gear trtol=1 klu\n"

# The ramps run at the largest step between handoffs; 40 us instead of 10 us
# moved the period by 0.15 % at tt, and the handoffs still set the step count
# (doc/failures.rst 31).
RING_STEP      = "40u"

CAP_FREQUENCY  = 10e3

# The charging path hands over to the boost once the threshold inverter's
# output leaves its rail; that node voltage is taken as the trip point.
BOOST_ONSET    = 0.9

CODE_PINS      = ["tc0", "tc1", "tc2", "tc3", "rng0", "rng1", "rng2",
                  "fc0", "fc1", "fc2", "fc3", "fc4", "fc5", "fc6"]
ENGINE_PINS    = ["rng2", "rng1", "rng0", "fc6", "fc5", "fc4", "fc3", "fc2", "fc1", "fc0"]

# A measure that finds no edge reports an error and is handled by its reader.
# The Icarus shim reports a time reversal when ngspice rejects a step after
# the Verilog side has advanced. The engine acts only on 100 us clock edges,
# so a reversal of one step is harmless there.
BENIGN         = r"measure|meas tran|time reversal .* in Icarus Shim VPI|Too many iterations without convergence"

# a cut-back that a stop interrupted is harmless (benches/spicerun.py)
CUT_BACK       = spicerun.CUT_BACK


class BenchError(Exception):
    pass


def check_cut_backs(log, where):
    """Fails on a Newton failure that no stop condition interrupted."""
    if log.count("Too many iterations without convergence") != len(CUT_BACK.findall(log)):
        raise BenchError(f"ngspice: Newton iterations failed outside a stop; see {where}")


def stage_nodes(ring):
    """The charging node and the threshold inverter's output of stage xone."""
    return ringnet.stage_net(ring, "xone", "x"), ringnet.stage_net(ring, "xone", "o1")


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self):
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError) as error:
            raise BenchError(f"SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set ({error})")
        try:
            self.simulations = spicerun.simulations()
        except spicerun.RunError as error:
            raise BenchError(str(error)) from None
        self.walls = {}

    def run(self, name, text):
        """One deck in its own folder; returns the folder and every printed value."""
        folder = self.folder / name
        started = time.monotonic()
        try:
            log = spicerun.simulate(text.splitlines(), folder / f"{name}.sp", benign=BENIGN)
        except spicerun.RunError as error:
            raise BenchError(str(error)) from None
        check_cut_backs(log, folder)
        self.walls[name] = time.monotonic() - started
        return folder, spicerun.values(log)

    def head(self, title):
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n"

    def kit_cells(self):
        """The kit's buf_1, taken from the standard-cell library of the header's kit."""
        found = re.search(r"(\S+/sky130A)/libs\.tech/", self.header.read_text())
        if not found:
            raise BenchError(f"no sky130A path in {self.header}")
        library = Path(found.group(1)) / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        if not library.is_file():
            raise BenchError(f"{library} is missing")
        text = library.read_text()
        start = text.find(".subckt sky130_fd_sc_hd__buf_1 ")
        end = text.find(".ends", start)
        if start < 0 or end < 0:
            raise BenchError(f"no sky130_fd_sc_hd__buf_1 in {library}")
        return text[start:end] + ".ends\n"


def value(values, name, where):
    if name not in values:
        raise BenchError(f"{where}: ngspice printed no {name}")
    try:
        return float(values[name])
    except ValueError:
        raise BenchError(f"{where}: {name} = {values[name]!r} is not a number") from None


def ties(codes):
    """One resistor a code pin, to the rail of its bit."""
    lines = []
    for pin in CODE_PINS:
        bus, bit = pin.rstrip("0123456789"), int(pin.lstrip("tcfrng"))
        rail = "vdd" if (codes[bus] >> bit) & 1 else "0"
        lines.append(f"rtie_{pin} {pin} {rail} {TIE_OHMS}")
    return "\n".join(lines) + "\n"


def stage_lines(ring):
    try:
        body = ringnet.one_stage(ring)
    except ringnet.NetlistError as error:
        raise BenchError(str(error)) from None
    return body + f"""
xone  vdd 0 en trip {" ".join(CODE_PINS)} trim_stage
cload trip 0 5f
"""


# ------------------------------------------------------------------------------
# One stage, one charge per code
# ------------------------------------------------------------------------------

def stage_times(bench, name, temp, code_list):
    """Release-to-trip time of stage 0 at each code set, None where it never trips."""
    vdd = bench.vdd
    half = vdd / 2
    bound = STAGE_BOUND * STAGE_TIME_S
    step = STAGE_TIME_S / STAGE_STEPS
    text = bench.head(f"Charge times of one stage at {temp} C")
    text += f"vdd vdd 0 {vdd}\n"
    text += f"ven en_src 0 pwl(0 0 20u 0 {20e-6 + 10e-9:.8g} {vdd})\nren en_src en {TIE_OHMS}\n"
    text += stage_lines(bench.netlist)
    for pin in CODE_PINS:
        text += f"rtie_{pin} {pin} {pin}_src {TIE_OHMS}\nvtie_{pin} {pin}_src 0 0\n"
    control = ["set num_threads=1", f"option temp={temp}", "save en trip",
               f"stop when v(trip) > {half}"]
    for index, codes in enumerate(code_list):
        for pin in CODE_PINS:
            bus, bit = pin.rstrip("0123456789"), int(pin.lstrip("tcfrng"))
            control.append(f"alter vtie_{pin} dc = {vdd if (codes[bus] >> bit) & 1 else 0}")
        control += [f"tran {step:.3g} {bound:.6g} 0 {step:.3g}",
                    f"meas tran release_{index} when v(en)={half} rise=1",
                    f"meas tran tripped_{index} when v(trip)={half} rise=1"]
    text += ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    _, values = bench.run(name, text)

    # a code that never trips within the bound prints no tripped value
    times = []
    for index in range(len(code_list)):
        if f"tripped_{index}" in values:
            times.append(value(values, f"tripped_{index}", name)
                         - value(values, f"release_{index}", name))
        else:
            times.append(None)
    return times


# ------------------------------------------------------------------------------
# Step a: range step and TC sweep on one stage
# ------------------------------------------------------------------------------

def range_step(bench, tc_code):
    """The engine's range search, replayed on one stage at fc 127.

    Five stage times stand for the ring's period, and a stage that never
    trips reads as too slow, as a timeout does in the engine.
    """
    code = 0
    for bit in reversed(range(RANGE_BITS)):
        trial = code | (1 << bit)
        name = f"range_tc{tc_code}_rng{trial}"
        (charge,) = stage_times(bench, name, SEARCH_TEMP, [{"tc": tc_code, "rng": trial, "fc": RANGE_FC}])
        period = None if charge is None else STAGES * charge
        shown = "none" if period is None else f"{period * 1e3:.4f}"
        print(f"range trial tc {tc_code} rng {trial}: period {shown} ms", file=sys.stderr)
        if period is None or period >= RANGE_MIN_S:
            code = trial
    return code


def tc_sweep(bench, rng_code):
    code_list = [{"tc": code, "rng": rng_code, "fc": TC_FC} for code in TC_CODES]
    with ThreadPoolExecutor(bench.simulations) as pool:
        runs = {temp: pool.submit(stage_times, bench, f"tc_{temp}c_rng{rng_code}", temp, code_list)
                for temp in TC_TEMPS}
        times = {temp: run.result() for temp, run in runs.items()}
    cold, hot = TC_TEMPS
    code, slope = measure.flattest_tc(times[cold], times[hot])
    return code, slope, times


def settle_range(bench):
    """TC sweep at the range that the range step finds with the chosen TC code.

    The TC code moves the range step, so the two are repeated until the
    range step returns the range that the sweep ran at.
    """
    tc_code, swept = TC_START, None
    ranges, tried = {}, []
    for _ in range(SETTLE_TRIES):
        if tc_code not in ranges:
            ranges[tc_code] = range_step(bench, tc_code)
        rng_code = ranges[tc_code]
        tried.append((tc_code, rng_code))
        if rng_code == swept:
            return rng_code, tc_code, slope, times
        tc_code, slope, times = tc_sweep(bench, rng_code)
        swept = rng_code
    raise BenchError("range step and TC sweep did not settle; (tc, range) in turn: "
                     + ", ".join(f"({tc}, {rng})" for tc, rng in tried))


# ------------------------------------------------------------------------------
# Step b: search with the engine
# ------------------------------------------------------------------------------

def engine_lines(vdd):
    half = vdd / 2
    engine_out = " ".join(f"{pin}_d" for pin in ENGINE_PINS)
    analog_out = " ".join(f"{pin}_a" for pin in ENGINE_PINS)
    buffers = "\n".join(f"xbuf_{pin} {pin}_a 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_1"
                        for pin in ENGINE_PINS)
    return f"""
* engine and its tester, with the reference clock inside
ain [tick] [tick_d] to_logic
.model to_logic adc_bridge in_low={half} in_high={half} rise_delay=1n fall_delay=1n
aengine [tick_d] [{engine_out} done_d fail_d] engine
.model engine d_cosim simulation="ivlng" sim_args=["trim_tester.vvp"] delay=1n
aout [{engine_out} done_d fail_d] [{analog_out} done fail] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={half} t_rise={EDGE} t_fall={EDGE}

* code buffers
{buffers}
"""


def enable_nodes():
    return [f"xtimer.en{index}" for index in range(STAGES)]


def period_handoffs(name, times, enables, start, stop, half):
    """Enable rises within [start, stop), which must be one of each."""
    counts = measure.handoffs(times, enables, start, stop, half)
    try:
        measure.check_handoffs(counts, name)
    except measure.MeasureError as error:
        raise BenchError(f"{error} (en0..en4: {' '.join(str(count) for count in counts)}); "
                         "a lost or repeated handoff") from None
    return counts


def print_handoffs(name, counts):
    print(f"{name} handoffs en0..en4: {' '.join(str(count) for count in counts)}", file=sys.stderr)
    print(f"{name}_handoffs = {sum(counts)}")


def search(bench, tc_code):
    vdd = bench.vdd
    half = vdd / 2
    folder = bench.folder / "search"
    folder.mkdir(parents=True, exist_ok=True)
    built = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "trim_tester.vvp"),
                            str(ROOT / "benches" / "trim_tester.sv"), str(ROOT / "rtl" / "trim_engine.sv")],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed: {built.stderr.strip()}")
    (folder / "kit_cells.spice").write_text(bench.kit_cells())

    bound = SEARCH_PERIODS * TRIAL_LIMIT_S
    node = ringnet.stage_net(bench.netlist, "xtimer.xring", "x", SEARCH_TOKEN)
    text = bench.head(f"Trim search at {SEARCH_TEMP} C with the engine")
    text += f".include {ROOT / 'spice' / 'timer.spice'}\n.include kit_cells.spice\n"
    text += f"vdd vdd 0 {vdd}\n"
    text += "".join(f"rtie_tc{bit} tc{bit} {'vdd' if (tc_code >> bit) & 1 else '0'} {TIE_OHMS}\n"
                    for bit in range(4))
    text += "xtimer vdd 0 tc0 tc1 tc2 tc3 rng0 rng1 rng2 fc0 fc1 fc2 fc3 fc4 fc5 fc6 tick timer\n"
    text += "ctick tick 0 50f\n"
    text += WHOLE_RING
    text += "".join(f".ic v({enable})={vdd if index == SEARCH_TOKEN else 0}\n"
                    for index, enable in enumerate(enable_nodes()))
    text += f".ic v({node})=0\n"
    text += engine_lines(vdd)
    rng_sum = " + ".join(f"{1 << bit}*(v(rng{bit})[last] gt {half})" for bit in range(3))
    fc_sum = " + ".join(f"{1 << bit}*(v(fc{bit})[last] gt {half})" for bit in range(7))
    control = ["set num_threads=1", f"option temp={SEARCH_TEMP}",
               "save tick done fail " + " ".join(ENGINE_PINS + enable_nodes()),
               f"stop when v(done) > {half}",
               f"tran 10u {bound:.6g} 0 {RING_STEP}",
               "let last = length(time) - 1",
               f"let rng_code = {rng_sum}",
               f"let fc_code = {fc_sum}",
               f"let engine_fail = v(fail)[last] gt {half}",
               'echo "rng_code = $&rng_code"',
               'echo "fc_code = $&fc_code"',
               'echo "engine_fail = $&engine_fail"',
               "wrdata search.txt v(tick) v(done) " + " ".join(f"v({node})" for node in enable_nodes())]
    text += ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    folder, values = bench.run("search", text)

    times, (tick, done, *enables) = measure.read_columns(folder / "search.txt", 2 + STAGES)
    try:
        done_at, period = measure.closing_period(times, tick, done, half)
    except measure.MeasureError as error:
        raise BenchError(f"search: {error} within {bound * 1e3:.0f} ms; see {folder}")

    rises = [edge for edge in measure.rising_edges(times, tick, half) if edge < done_at]
    print(f"search_periods = {len(rises)}")
    if len(rises) > SEARCH_PERIODS:
        raise BenchError(f"search: {len(rises)} tick periods before done, at most {SEARCH_PERIODS} expected")

    # en4 drives the tick, so its rise falls a buffer delay before each tick
    # rise. The window opens a quarter of a stage time early to count it.
    second = rises[-1]
    early = period / 20
    print_handoffs("search", period_handoffs("search", times, enables, second - period - early, second - early, half))
    rng_code = int(value(values, "rng_code", "search"))
    fc_code = int(value(values, "fc_code", "search"))
    failed = int(value(values, "engine_fail", "search"))
    return rng_code, fc_code, period, done_at, failed


# ------------------------------------------------------------------------------
# Steps c and d: box and supply at the trimmed codes
# ------------------------------------------------------------------------------

def trimmed_period(bench, name, codes, temp, vdd, expected):
    """One period at the trimmed codes, from stage 4's release to the next tick, and its handoffs.

    The operating point holds en4 high and stage 4's node at 0 V, so the run
    starts where a tick leaves the ring, and it stops at the fifth handoff.
    The output buffer switches below half supply, so the tick rises a few ns
    before en4 passes half supply. Each stop fires on the first step past its
    condition, so the run ends once both have risen in either order.
    """
    half = vdd / 2
    bound = BOX_MARGIN * expected
    node = ringnet.stage_net(bench.netlist, "xtimer.xring", "x", STAGES - 1)
    last = enable_nodes()[-1]
    text = bench.head(f"Timer at the trimmed codes, {temp} C, {vdd} V")
    text += f".include {ROOT / 'spice' / 'timer.spice'}\n"
    text += f"vdd vdd 0 {vdd}\n"
    text += ties(codes)
    text += "xtimer vdd 0 tc0 tc1 tc2 tc3 rng0 rng1 rng2 fc0 fc1 fc2 fc3 fc4 fc5 fc6 tick timer\n"
    text += "ctick tick 0 50f\n"
    text += WHOLE_RING
    text += "".join(f".ic v({enable})={vdd if index == STAGES - 1 else 0}\n"
                    for index, enable in enumerate(enable_nodes()))
    text += f".ic v({node})=0\n"
    control = ["set num_threads=1", f"option temp={temp}", "save tick " + " ".join(enable_nodes()),
               f"stop when v(tick) < {half}", f"tran 10u {bound:.6g} 0 {RING_STEP}",
               "delete all", f"stop when v(tick) > {half}", "resume",
               "delete all", f"stop when v({last}) > {half}", "resume",
               "wrdata ticks.txt v(tick) " + " ".join(f"v({node})" for node in enable_nodes())]
    text += ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    folder, _ = bench.run(name, text)
    times, (tick, *enables) = measure.read_columns(folder / "ticks.txt", 1 + STAGES)
    edges = measure.rising_edges(times, tick, half)
    if not edges:
        raise BenchError(f"{name}: no tick rise within {bound * 1e3:.0f} ms; see {folder}")
    return edges[0], period_handoffs(name, times, enables, 0.0, times[-1], half)


# ------------------------------------------------------------------------------
# Step e: charge per cycle
# ------------------------------------------------------------------------------

def charge(bench, codes):
    vdd = bench.vdd
    half = vdd / 2
    bound = STAGE_BOUND * STAGE_TIME_S
    step = STAGE_TIME_S / STAGE_STEPS
    body = f"vdd vdd 0 {vdd}\n" + ties(codes) + stage_lines(bench.netlist)
    node, inverter = stage_nodes(bench.netlist)

    text = bench.head(f"Trip point of one stage at {SEARCH_TEMP} C")
    text += body
    text += f"ven en_src 0 pwl(0 0 20u 0 {20e-6 + 10e-9:.8g} {vdd})\nren en_src en {TIE_OHMS}\n"
    text += f""".control
set num_threads=1
option temp={SEARCH_TEMP}
save en trip {node} {inverter}
stop when v(trip) > {half}
tran {step:.3g} {bound:.6g} 0 {step:.3g}
meas tran trip_volts find v({node}) when v({inverter})={BOOST_ONSET * vdd} fall=1
echo "trip_volts = $&trip_volts"
wrdata ramp.txt v(en) v({node}) v({inverter})
.endc
.end
"""
    _, values = bench.run("charge_trip", text)
    trip_volts = value(values, "trip_volts", "charge_trip")

    # The stage is held charging while the node is forced to half the trip
    # point, so only capacitance sits in the imaginary part of the admittance.
    text = bench.head(f"Charging-node capacitance of one stage at {SEARCH_TEMP} C")
    text += body
    text += f"ren vdd en {TIE_OHMS}\nvnode {node} 0 dc {trip_volts / 2:.6g} ac 1\n"
    text += f""".control
set num_threads=1
option temp={SEARCH_TEMP}
ac lin 1 {CAP_FREQUENCY:.6g} {CAP_FREQUENCY:.6g}
let admittance = imag(-i(vnode))
echo "admittance = $&admittance"
.endc
.end
"""
    _, values = bench.run("charge_cap", text)
    cap = measure.capacitance(CAP_FREQUENCY, value(values, "admittance", "charge_cap"))
    return measure.charge_fc(cap, trip_volts), cap, trip_volts


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    bench = Bench()
    started = time.monotonic()

    swept, tc_code, slope, tc_times = settle_range(bench)
    cold, hot = TC_TEMPS
    print(f"{'tc':>4} {'t_' + str(cold) + 'c_ms':>12} {'t_' + str(hot) + 'c_ms':>12}", file=sys.stderr)
    for code in TC_CODES:
        row = [tc_times[cold][code], tc_times[hot][code]]
        print(f"{code:>4} " + " ".join(f"{'none':>12}" if item is None else f"{item * 1e3:>12.4f}"
                                       for item in row), file=sys.stderr)
    for code in TC_CODES:
        for temp in TC_TEMPS:
            if tc_times[temp][code] is not None:
                print(f"tc{code}_charge_{temp}c_ms = {tc_times[temp][code] * 1e3:.6g}")
    print(f"tc_code = {tc_code}")
    print(f"tc_slope_pct = {100 * slope:.4g}")

    print(f"tc_sweep_range = {swept}")

    rng_code, fc_code, period, done_at, failed = search(bench, tc_code)
    print(f"rng_code = {rng_code}")
    print(f"fc_code = {fc_code}")
    print(f"engine_fail = {failed}")
    print(f"done_ms = {done_at * 1e3:.4f}")
    print(f"period_ms = {period * 1e3:.6g}")
    print(f"period_signed_pct = {measure.period_signed_pct(period):.4g}")
    print(f"period_error_pct = {measure.period_error_pct(period):.4g}")
    print(f"TC sweep at range {swept}, search at range {rng_code}", file=sys.stderr)
    if failed:
        raise BenchError("the engine raised fail: a fine-search phase timed out or the closing "
                         "count lay outside 96 to 104, so no code is fit for fusing")
    if rng_code != swept:
        raise BenchError(f"the search landed on range {rng_code} but the TC code was picked "
                         f"at range {swept}, so every temperature figure would be void")

    codes = {"tc": tc_code, "rng": rng_code, "fc": fc_code}
    # The period moves several times over 0 to 70 C, so each box run's bound
    # follows the TC sweep's charge times at the chosen code, log-interpolated.
    slope = math.log(tc_times[cold][tc_code] / tc_times[hot][tc_code]) / (hot - cold)
    # the box run at the search's temperature is also the nominal supply's
    runs, run_names = {}, {}
    with ThreadPoolExecutor(bench.simulations) as pool:
        for temp in BOX_TEMPS:
            expected = period * math.exp(slope * (SEARCH_TEMP - temp))
            run_names[("box", temp)] = f"box_{temp}c"
            runs[("box", temp)] = pool.submit(trimmed_period, bench, f"box_{temp}c", codes, temp, bench.vdd, expected)
        for vdd in SUPPLIES:
            if vdd != bench.vdd:
                name = f"supply_{vdd:.2f}".replace(".", "v")
                run_names[("supply", vdd)] = name
                runs[("supply", vdd)] = pool.submit(trimmed_period, bench, name, codes, SEARCH_TEMP, vdd, period)
        measured = {}
        for key, run in runs.items():
            measured[key], counts = run.result()
            print_handoffs(run_names[key], counts)

    box = {temp: measured[("box", temp)] for temp in BOX_TEMPS}
    for temp in BOX_TEMPS:
        print(f"box_{temp}c_ms = {box[temp] * 1e3:.6g}")
    print(f"drift_ppm_per_c = {measure.drift_ppm_per_c(box):.5g}")

    supply = {vdd: measured.get(("supply", vdd), box[SEARCH_TEMP]) for vdd in SUPPLIES}
    for vdd in SUPPLIES:
        name = f"supply_{vdd:.2f}".replace(".", "v")
        print(f"{name}_ms = {supply[vdd] * 1e3:.6g}")
    print(f"supply_change_pct = {measure.supply_change_pct(supply):.4g}")

    # The charge carried by the charging path up to the trip point: the boost
    # moves the node the rest of the way to the rail.
    charge_fc, cap, trip_volts = charge(bench, codes)
    print(f"stage_cap_pf = {cap * 1e12:.5g}")
    print(f"trip_v = {trip_volts:.4g}")
    print(f"charge_fc = {charge_fc:.5g}")

    for name, seconds in bench.walls.items():
        print(f"wall_{name}_s = {seconds:.1f}")
    print(f"wall_total_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
