#!/usr/bin/env python3
# ==============================================================================
# array.py    Frequency array span and step linearity
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import box  # noqa: E402
import measure  # noqa: E402
import ringnet  # noqa: E402
import spicerun  # noqa: E402
import trim  # noqa: E402

CAP_FREQUENCY  = 10e3
NODE_VOLTS     = 0.4
RANGE_CODE     = 3
CODES          = range(measure.ARRAY_CODES)
TOP_CODE       = measure.ARRAY_CODES - 1

# Every code is simulated on its own. The bottom plates of neighbouring bits
# couple in the extraction, so a code's capacitance is not the sum of its
# single-bit steps.


def deck(header, netlist, vdd):
    """Stage 0 charging at range 3 and tc 0, the other stages held, codes on their ties."""
    node = ringnet.stage_net(netlist, "xring", "x")
    pins = " ".join(trim.CODE_PINS)
    lines = ["array: charging-node capacitance at every fc code",
             f'.include "{header}"', f'.include "{netlist}"', "",
             f"vdd  vdd  0 {vdd}", box.code_sources().rstrip("\n"),
             f"xring vdd 0 vdd 0 0 0 0 trip0 trip1 trip2 trip3 trip4 {pins} ring"]
    lines += [f"cload{stage} trip{stage} 0 5f" for stage in range(ringnet.STAGES)]

    # The node is held at 0.4 V in the charging state, where the charging
    # path's conductance (a few nS) is far below the array's admittance at 10 kHz.
    lines += [f"vnode {node} 0 dc {NODE_VOLTS:g} ac 1", "", ".control", "set num_threads=1"]

    # Each AC point keeps only the node's current. With every node vector kept,
    # 128 points of the extracted ring reach ngspice's 4 GB data limit.
    lines += ["save i(vnode)"]

    # one AC point a code
    for code in CODES:
        lines += box.set_codes({"tc": 0, "rng": RANGE_CODE, "fc": code}, vdd)
        lines += [f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                  f"let admittance_{code} = imag(-i(vnode))",
                  f"print admittance_{code}"]
    return lines + [".endc", ".end"]


def run(folder, header, netlist, vdd):
    log = spicerun.simulate(deck(header, netlist, vdd), folder / "array.sp")
    caps = [measure.capacitance(CAP_FREQUENCY, spicerun.printed(log, f"admittance_{code}")) for code in CODES]

    # span from the end codes
    c0 = measure.positive(caps[0], "the capacitance at code 0")
    c127 = measure.positive(caps[TOP_CODE], f"the capacitance at code {TOP_CODE}")
    figures = {"c0_pf": c0 * 1e12, "c127_pf": c127 * 1e12, "span": c127 / c0}

    # steps, the worst named by its lower code
    dnls = measure.array_dnl(caps)
    figures["lsb_ff"] = measure.array_lsb(caps) * 1e15
    figures["dnl_lsb"], figures["dnl_code"] = measure.worst_dnl(dnls)
    figures["dnl_min_lsb"], figures["dnl_max_lsb"] = min(dnls), max(dnls)
    return figures


def main():
    return spicerun.bench_main("array", run, (ringnet.NetlistError, measure.MeasureError))


if __name__ == "__main__":
    sys.exit(main())
