#!/usr/bin/env python3
# ==============================================================================
# unit.py    Charging path currents, trip point and stage time
# ==============================================================================
#
# One stage at range 3 and fc 64. With tc = 0 only the native stacks
# conduct, tc = 15 adds every PMOS segment, so the PMOS branch is the
# difference of the two. Currents are read with the node forced at 0, one
# half and nine tenths of the trip point at that temperature, which is the
# bias the branches really see along the ramp.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringnet  # noqa: E402
import spicerun  # noqa: E402

RANGE_CODE     = 3
FREQUENCY_CODE = 64
TEMPERATURES   = (0, 27, 70)
SUPPLIES       = (1.71, 1.8, 1.89)
SHARES         = (0, 50, 90)
SWEEP_STEP     = 5e-3
STAGE_BOUND    = 400e-3      # 200 typical stage times, sized for fs and ss_cold
SOURCE_OHMS    = 10e3
SELECTS        = " ".join(f"selb{index}" for index in range(8))


def supply_slope(trips):
    """Trip-point change per volt between the lowest and highest supply."""
    if len(trips) < 2:
        raise spicerun.RunError(f"a supply slope needs two supplies, got {len(trips)}")
    low, high = min(trips), max(trips)
    if high == low:
        raise spicerun.RunError("the supplies repeat")
    return (trips[high] - trips[low]) / (high - low)


def falls(current_cold, current_hot):
    """1 when a branch carries less at the hot end than at the cold end."""
    for value in (current_cold, current_hot):
        if not isinstance(value, (int, float)) or value != value:
            raise spicerun.RunError(f"a branch current is not a number: {value!r}")
    return int(current_hot < current_cold)


def stage(ring, vdd, tc_net, en_net):
    """Stage 0 of the ring with the shared bias and decoder, as instance xstage."""
    rng = [(RANGE_CODE >> bit) & 1 for bit in range(3)]
    fc = [(FREQUENCY_CODE >> bit) & 1 for bit in range(7)]
    levels = " ".join("high" if bit else "low" for bit in rng)
    fcs = " ".join("high" if bit else "low" for bit in fc)
    return [ringnet.one_stage(ring),
            f"vvdd  vdd  0 {vdd}",
            f"rhigh vdd  high {SOURCE_OHMS:g}",
            f"rlow  low  0 {SOURCE_OHMS:g}",
            f"xstage vdd 0 {en_net} trip {tc_net} {tc_net} {tc_net} {tc_net} {levels} {fcs} trim_stage",
            "ctrip trip 0 5f"]


def netlist_node(ring):
    return ringnet.stage_net(ring, "xstage", "x")


def dc_deck(header, netlist, vdd):
    lines = ["unit: charging path currents and trip point",
             f'.include "{header}"', f'.include "{netlist}"', "",
             "vtc tc 0 0"] + stage(netlist, vdd, "tc", "high") + [f"vnode {netlist_node(netlist)} 0 0", "",
             ".control", "set num_threads=1", "save v(trip) i(vnode)"]

    # trip point against supply, 27 C
    for supply in SUPPLIES:
        name = f"trip_v_{round(supply * 1000)}mv"
        lines += [f"alter vvdd dc={supply}",
                  f"dc vnode 0 1.2 {SWEEP_STEP:g}",
                  f"meas dc {name} when v(trip) = {supply / 2} rise=1",
                  f"print {name}"]
    lines += [f"alter vvdd dc={vdd}"]

    # trip point and branch currents over temperature
    for temperature in TEMPERATURES:
        name = f"trip_v_{temperature}c"
        lines += [f"option temp={temperature}",
                  "alter vtc dc=0",
                  f"dc vnode 0 1.2 {SWEEP_STEP:g}",
                  f"meas dc {name} when v(trip) = {vdd / 2} rise=1",
                  f"print {name}",
                  f'set trip_at = "$&{name}"']
        for share in SHARES:
            for tc, level in (("tc0", 0), ("tc15", vdd)):
                lines += [f"alter vtc dc={level}",
                          f"alter vnode dc=$trip_at*{share / 100}",
                          "op",
                          f"let i_{tc}_{temperature}c_{share}pct = i(vnode)",
                          f"print i_{tc}_{temperature}c_{share}pct"]
    return lines + [".endc", ".end"]


def time_deck(header, netlist, vdd, tc_level):
    return ["unit: stage time from release to trip",
            f'.include "{header}"', f'.include "{netlist}"', "",
            f"vtc tc 0 {tc_level}",
            f"vrelease release 0 pwl(0 0 10u 0 10.01u {vdd})",
            f"rrelease release en {SOURCE_OHMS:g}"] + stage(netlist, vdd, "tc", "en") + [
            "", ".control", "set num_threads=1", "save v(trip) v(en)",
            "stop when v(trip) > 0.9",
            f"tran 10u {STAGE_BOUND:g} 0 10u",
            f"meas tran released when v(en) = {vdd / 2} rise=1",
            f"meas tran tripped when v(trip) = {vdd / 2} rise=1",
            "let stage_time = tripped - released",
            "print stage_time",
            ".endc", ".end"]


def run(folder, header, netlist, vdd):
    figures = {}
    text = spicerun.simulate(dc_deck(header, netlist, vdd), folder / "unit_dc.sp")
    for supply in SUPPLIES:
        name = f"trip_v_{round(supply * 1000)}mv"
        figures[name] = spicerun.printed(text, name)
    figures["trip_v_per_v"] = supply_slope({supply: figures[f"trip_v_{round(supply * 1000)}mv"] for supply in SUPPLIES})

    for temperature in TEMPERATURES:
        figures[f"trip_v_{temperature}c"] = spicerun.printed(text, f"trip_v_{temperature}c")
        for share in SHARES:
            native = spicerun.printed(text, f"i_tc0_{temperature}c_{share}pct")
            both = spicerun.printed(text, f"i_tc15_{temperature}c_{share}pct")
            figures[f"native_pa_{temperature}c_{share}pct"] = native * 1e12
            figures[f"pmos_pa_{temperature}c_{share}pct"] = (both - native) * 1e12

    # I(0) and I(Vtrip) at 27 C, TC 0 and 15
    for tc in ("tc0", "tc15"):
        figures[f"start_na_{tc}"] = spicerun.printed(text, f"i_{tc}_27c_0pct") * 1e9
        figures[f"trip_na_{tc}"] = spicerun.printed(text, f"i_{tc}_27c_90pct") * 1e9

    # a branch falls with temperature if its half-ramp current is lower at 70 C
    for branch in ("native", "pmos"):
        figures[f"{branch}_falls_with_temperature"] = falls(
            figures[f"{branch}_pa_0c_50pct"], figures[f"{branch}_pa_70c_50pct"])

    for tc, level in (("tc0", 0), ("tc15", vdd)):
        text = spicerun.simulate(time_deck(header, netlist, vdd, level), folder / f"unit_time_{tc}.sp")
        figures[f"stage_ms_{tc}"] = spicerun.printed(text, "stage_time") * 1e3
    return figures


def main():
    return spicerun.bench_main("unit", run, (ringnet.NetlistError,))


if __name__ == "__main__":
    sys.exit(main())
