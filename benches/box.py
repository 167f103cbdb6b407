#!/usr/bin/env python3
# ==============================================================================
# box.py    One-stage temperature box at the flattest TC code
# ==============================================================================
#
# This is the box of stage 0 of the ring as signoff hands it over (the extracted
# ring once the layout is drawn), not the trimmed timer's period
# from the trim bench. The same box is first predicted from DC operating points:
# the node is forced along the ramp, and the stage time is C times the integral
# of dV / I(V) up to the DC trip point at each temperature.

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402
import trim  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

TC_CODES       = range(16)
RANGE_CODES    = range(8)
SWEEP_TEMPS    = (0, 70)
BOX_TEMPS      = (0, 15, 27, 40, 55, 70)
REFERENCE_TEMP = 27
FREQUENCY_CODE = 64
TARGET_STAGE_S = 2.0e-3

DC_STEP        = 5e-3       # V, node sweep
DC_TOP         = 1.0
SEGMENT_CODES  = (1, 2, 4, 8)
CAP_FREQUENCY  = 10e3

# The charging path hands over to the boost once o1 leaves its rail, as in
# the trim bench's charge figure.
BOOST_ONSET    = 0.9

# Transient bound and step, in predicted stage times
BOUND_STAGES   = 10
STAGE_STEPS    = 500

SOURCE_OHMS    = "10k"


class BoxError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def dc_trip(volts, inverter, level):
    """Node voltage at which the inverter output first falls through level."""
    if len(volts) != len(inverter) or len(volts) < 2:
        raise BoxError(f"{len(volts)} node voltages against {len(inverter)} inverter values")
    for index in range(1, len(volts)):
        high, low = inverter[index - 1], inverter[index]
        if high >= level > low:
            start, stop = volts[index - 1], volts[index]
            return start + (stop - start) * (high - level) / (high - low)
    return None


def ramp_time(volts, currents, trip, cap):
    """C times the integral of dV / I from the first node voltage to trip.

    None when the current is not positive somewhere below the trip point,
    because the node then never gets there.
    """
    if len(volts) != len(currents) or len(volts) < 2:
        raise BoxError(f"{len(volts)} node voltages against {len(currents)} currents")
    cap = measure.positive(cap, "the node capacitance")
    trip = measure.positive(trip, "the trip point")
    if trip > volts[-1]:
        raise BoxError(f"trip point {trip} V beyond the sweep's end at {volts[-1]} V")
    total = 0.0
    for index in range(1, len(volts)):
        start, stop = volts[index - 1], volts[index]
        if start >= trip:
            break
        first = measure.number(currents[index - 1], "a node current")
        last = measure.number(currents[index], "a node current")
        if first <= 0 or last <= 0:
            return None
        if stop > trip:
            last = first + (last - first) * (trip - start) / (stop - start)
            stop = trip
        total += 0.5 * (stop - start) * (1.0 / first + 1.0 / last)
    return cap * total


def edge(before, low, after, high, level):
    """Rise through level between the last two points of a run, or None."""
    for name, value in (("before", before), ("low", low), ("after", after), ("high", high)):
        measure.number(value, f"the {name} value")
    if after <= before:
        raise BoxError(f"time does not advance from {before} to {after}")
    if not low < level <= high:
        return None
    return before + (after - before) * (level - low) / (high - low)


def superpose(base, segments, code):
    """Node current at a TC code from the code-0 sweep and one sweep a segment.

    The node is forced, so the segments conduct independently of one another.
    """
    if len(segments) != len(SEGMENT_CODES):
        raise BoxError(f"{len(segments)} segment sweeps, {len(SEGMENT_CODES)} expected")
    if not 0 <= code < 1 << len(SEGMENT_CODES):
        raise BoxError(f"TC code {code} out of range")
    total = list(base)
    for bit, segment in enumerate(segments):
        if len(segment) != len(base):
            raise BoxError(f"segment sweep of {len(segment)} points against {len(base)}")
        if code >> bit & 1:
            total = [now + alone - first for now, alone, first in zip(total, segment, base)]
    return total


def nearest_range(times, target):
    """Range code whose stage time is nearest target on a log scale."""
    best = None
    for code, seconds in times.items():
        if seconds is None:
            continue
        distance = abs(math.log(measure.positive(seconds, f"the stage time of range {code}") / target))
        if best is None or distance < best[1]:
            best = (code, distance)
    if best is None:
        raise BoxError("no range trips at the reference temperature")
    return best[0]


def stage_box(times):
    """Box of the stage times, with a missing time as a failure."""
    missing = [temp for temp, seconds in times.items() if seconds is None]
    if missing:
        raise BoxError(f"no trip at {', '.join(f'{temp} C' for temp in missing)}")
    return measure.drift_ppm_per_c(times)


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def bits(codes):
    for pin in trim.CODE_PINS:
        bus, bit = pin.rstrip("0123456789"), int(pin.lstrip("tcfrng"))
        yield pin, (codes[bus] >> bit) & 1


def code_sources():
    return "".join(f"rtie_{pin} {pin} {pin}_src {SOURCE_OHMS}\nvtie_{pin} {pin}_src 0 0\n"
                   for pin in trim.CODE_PINS)


def set_codes(codes, vdd):
    return [f"alter vtie_{pin} dc = {vdd if level else 0}" for pin, level in bits(codes)]


def head(title, header, netlist, vdd):
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            f"vdd vdd 0 {vdd}\n" + trim.stage_lines(netlist) + code_sources())


# ------------------------------------------------------------------------------
# Prediction from DC operating points
# ------------------------------------------------------------------------------

def release_trip_control(codes_list, expected, vdd, enable, trip):
    """Control lines of one transient for each code set, each stopped at its trip.

    A code that does not trip within its bound has no trip edge to measure,
    so the last two points are printed and the edge is found from them.
    """
    control = []
    for index, (codes, seconds) in enumerate(zip(codes_list, expected)):
        step = seconds / STAGE_STEPS
        control += set_codes(codes, vdd)
        control += [f"tran {step:.4g} {20e-6 + BOUND_STAGES * seconds:.6g} 0 {step:.4g}",
                    f"meas tran release_{index} when v({enable})={vdd / 2} rise=1",
                    "let last = length(time) - 1",
                    f"let before_{index} = time[last - 1]",
                    f"let after_{index} = time[last]",
                    f"let low_{index} = v({trip})[last - 1]",
                    f"let high_{index} = v({trip})[last]"]
        control += [f'echo "{value}_{index} = $&{value}_{index}"'
                    for value in ("release", "before", "after", "low", "high")]
    return control


def release_trip_times(log, count, level):
    """Release-to-trip time of each run printed by release_trip_control, or None."""
    times = []
    for index in range(count):
        values = {value: spicerun.printed(log, f"{value}_{index}")
                  for value in ("release", "before", "after", "low", "high")}
        tripped = edge(values["before"], values["low"], values["after"], values["high"], level)
        times.append(None if tripped is None else tripped - values["release"])
    return times


class Stage:
    def __init__(self, folder, header, netlist, vdd, top=DC_TOP):
        self.folder, self.header, self.netlist, self.vdd = folder, header, netlist, vdd
        self.top = top
        self.folder.mkdir(parents=True, exist_ok=True)

    def dc_deck(self, name, title, runs, cap_temp=None):
        """One node sweep for each (file, temp, codes); optionally the node's C."""
        text = head(title, self.header, self.netlist, self.vdd)
        node, inverter = trim.stage_nodes(self.netlist)
        text += f"ren vdd en {SOURCE_OHMS}\nvnode {node} 0 dc 0 ac 1\n"
        control = ["set num_threads=1", f"save i(vnode) v({inverter})"]
        for file, temp, codes in runs:
            control += [f"option temp={temp}"] + set_codes(codes, self.vdd)
            control += [f"dc vnode 0 {self.top} {DC_STEP}", f"wrdata {file} i(vnode) v({inverter})"]

        # Only capacitance is left in the imaginary part once the node is
        # forced, so its C is read at half the DC trip point of the last sweep.
        if cap_temp is not None:
            if runs[-1][1] != cap_temp:
                raise BoxError(f"the last sweep is at {runs[-1][1]} C, not at {cap_temp} C")
            control += [f"option temp={cap_temp}",
                        f"meas dc trip_at when v({inverter})={BOOST_ONSET * self.vdd} fall=1",
                        "let node_at = trip_at / 2",
                        "alter vnode dc = $&node_at",
                        f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                        "let admittance = imag(-i(vnode))",
                        'echo "admittance = $&admittance"']
        lines = text.split("\n") + [".control"] + control + [".endc", ".end"]
        return spicerun.simulate(lines, self.folder / f"{name}.sp")

    def sweep(self, file):
        volts, (currents, inverter) = measure.read_columns(self.folder / file, 2)
        return volts, currents, dc_trip(volts, inverter, BOOST_ONSET * self.vdd)

    def curve(self, file):
        """Trip point and predicted stage time from one node sweep."""
        volts, currents, trip = self.sweep(file)
        if trip is None:
            return None, None
        return trip, ramp_time(volts, currents, trip, self.cap)

    def predict(self):
        """Range, flattest code and box from DC operating points."""
        figures = {}
        runs = [(f"range_{code}.txt", REFERENCE_TEMP, {"tc": 0, "rng": code, "fc": FREQUENCY_CODE})
                for code in RANGE_CODES]
        log = self.dc_deck("dc_range", f"Node sweeps of each range at {REFERENCE_TEMP} C",
                           runs, cap_temp=REFERENCE_TEMP)
        cap = spicerun.printed(log, "admittance") / (2 * math.pi * CAP_FREQUENCY)
        self.cap = measure.positive(cap, "the node capacitance")

        # The inverter's slew adds to the ramp, so the range is picked from
        # transient stage times, each bounded by its DC prediction. Later
        # bounds take the DC prediction scaled by the picked range's own ratio.
        predicted = [self.curve(f"range_{code}.txt")[1] for code in RANGE_CODES]
        longest = max((seconds for seconds in predicted if seconds is not None), default=None)
        if longest is None:
            raise BoxError(f"no range is predicted to trip at {REFERENCE_TEMP} C")
        codes = [{"tc": 0, "rng": code, "fc": FREQUENCY_CODE} for code in RANGE_CODES]
        expected = [longest if seconds is None else seconds for seconds in predicted]
        measured = self.charge_times(f"range_{REFERENCE_TEMP}c", REFERENCE_TEMP, codes, expected)
        self.range = nearest_range(dict(zip(RANGE_CODES, measured)), TARGET_STAGE_S)
        self.scale = measured[self.range] / (predicted[self.range] or longest)
        for code in RANGE_CODES:
            if measured[code] is not None:
                figures[f"range{code}_charge_{REFERENCE_TEMP}c_ms"] = measured[code] * 1e3

        runs = [(f"code_{code}_{temp}c.txt", temp, {"tc": code, "rng": self.range, "fc": FREQUENCY_CODE})
                for temp in SWEEP_TEMPS for code in (0,) + SEGMENT_CODES]
        self.dc_deck("dc_codes", f"Node sweeps of each TC segment at range {self.range}", runs)
        self.predicted = {}
        for temp in SWEEP_TEMPS:
            volts, base, trip = self.sweep(f"code_0_{temp}c.txt")
            segments = [self.sweep(f"code_{code}_{temp}c.txt")[1] for code in SEGMENT_CODES]
            if trip is None:
                raise BoxError(f"the inverter never falls through {BOOST_ONSET * self.vdd:.3g} V at {temp} C")
            self.predicted[temp] = [ramp_time(volts, superpose(base, segments, code), trip, self.cap)
                                    for code in TC_CODES]
        cold, hot = SWEEP_TEMPS
        self.dc_code, _ = measure.flattest_tc(self.predicted[cold], self.predicted[hot])

        runs = [(f"box_{temp}c.txt", temp, {"tc": self.dc_code, "rng": self.range, "fc": FREQUENCY_CODE})
                for temp in BOX_TEMPS]
        self.dc_deck("dc_box", f"Node sweeps at TC code {self.dc_code}", runs)
        trips, box = {}, {}
        for temp in BOX_TEMPS:
            trips[temp], box[temp] = self.curve(f"box_{temp}c.txt")
            if trips[temp] is None:
                raise BoxError(f"the inverter never falls through {BOOST_ONSET * self.vdd:.3g} V at {temp} C")
            figures[f"dc_trip_{temp}c_v"] = trips[temp]
            if box[temp] is not None:
                figures[f"dc_charge_{temp}c_ms"] = box[temp] * 1e3
        figures["dc_tc_code"] = self.dc_code
        figures["dc_stage_box_ppm_per_c"] = stage_box(box)
        figures["node_cap_pf"] = self.cap * 1e12
        figures["charge_fc"] = measure.charge_fc(self.cap, trips[REFERENCE_TEMP])
        return figures

    # --------------------------------------------------------------------------
    # Transient stage times
    # --------------------------------------------------------------------------

    def charge_times(self, name, temp, codes_list, expected):
        """Release-to-trip time of each code set at one temperature, or None."""
        half = self.vdd / 2
        text = head(f"Stage times at {temp} C", self.header, self.netlist, self.vdd)
        text += f"ven en_src 0 pwl(0 0 20u 0 {20e-6 + 10e-9:.8g} {self.vdd})\nren en_src en {SOURCE_OHMS}\n"
        control = ["set num_threads=1", f"option temp={temp}", "save en trip", f"stop when v(trip) > {half}"]
        control += release_trip_control(codes_list, expected, self.vdd, "en", "trip")
        lines = text.split("\n") + [".control"] + control + [".endc", ".end"]
        log = spicerun.simulate(lines, self.folder / f"{name}.sp", stops=True)
        return release_trip_times(log, len(codes_list), half)

    def measure(self):
        figures = {}
        measured = {}
        for temp in SWEEP_TEMPS:
            longest = max((seconds for seconds in self.predicted[temp] if seconds is not None), default=None)
            if longest is None:
                raise BoxError(f"no TC code is predicted to trip at {temp} C")
            expected = [self.scale * (longest if seconds is None else seconds) for seconds in self.predicted[temp]]
            codes = [{"tc": code, "rng": self.range, "fc": FREQUENCY_CODE} for code in TC_CODES]
            measured[temp] = self.charge_times(f"tc_{temp}c", temp, codes, expected)
        cold, hot = SWEEP_TEMPS
        code, slope = measure.flattest_tc(measured[cold], measured[hot])
        for index in TC_CODES:
            for temp in SWEEP_TEMPS:
                if measured[temp][index] is not None:
                    figures[f"tc{index}_charge_{temp}c_ms"] = measured[temp][index] * 1e3

        # 0 and 70 C come from the sweep, the rest from their own runs
        codes = {"tc": code, "rng": self.range, "fc": FREQUENCY_CODE}
        slope_per_c = math.log(measured[cold][code] / measured[hot][code]) / (hot - cold)
        box = {temp: measured[temp][code] for temp in SWEEP_TEMPS}
        for temp in BOX_TEMPS:
            if temp in box:
                continue
            expected = measured[hot][code] * math.exp(slope_per_c * (hot - temp))
            box[temp] = self.charge_times(f"box_{temp}c", temp, [codes], [expected])[0]
        for temp in BOX_TEMPS:
            if box[temp] is not None:
                figures[f"charge_{temp}c_ms"] = box[temp] * 1e3
        figures["tc_code"] = code
        figures["tc_slope_pct"] = 100 * slope
        figures["stage_box_ppm_per_c"] = stage_box(box)
        return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    try:
        folder, header, netlist, vdd = spicerun.environment()
        stage = Stage(folder, header, netlist, vdd)
        figures = stage.predict()
        figures["range_code"] = stage.range
        figures["fc_code"] = FREQUENCY_CODE
        figures.update(stage.measure())
    except (BoxError, spicerun.RunError, measure.MeasureError, trim.BenchError) as error:
        print(f"box: {error}", file=sys.stderr)
        return 1
    print("box: stage 0 of the ring as handed over, not the trimmed timer's period", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
