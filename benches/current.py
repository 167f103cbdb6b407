#!/usr/bin/env python3
# ==============================================================================
# current.py    Runs current.sp on the ring that signoff hands over
# ==============================================================================
# current.sp probes stage devices by their schematic paths. The extracted ring
# renumbers its devices, so each probe is moved to the device that connects as
# the schematic's does (ringnet.device_path); nothing else in the deck changes.

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringnet  # noqa: E402
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "current.sp"
SCHEMATIC = ROOT / "spice" / "ring.spice"

PROBE = re.compile(r"@m\.xtimer\.xring\.xs(\d)\.(\w+)\.(\w+)\[id\]")

FIGURES = ["tick2", "tick3", "core_na", "trip_chain_pa", "charging_stage_pa"] + \
          [f"held_stage{index}_pa" for index in range(ringnet.STAGES)] + \
          [f"rises_en{index}" for index in range(ringnet.STAGES)]


def deck_lines(header, ring, vdd):
    """current.sp with the signoff header and netlist, its probes moved onto ring."""
    text = DECK.read_text()
    title, body = text.split("\n", 1)

    def move(found):
        path = ringnet.device_path(ring, SCHEMATIC, int(found[1]), found[2])
        return f"@m.xtimer.xring.{path}.{found[3]}[id]"

    body = PROBE.sub(move, body).replace("$ROOT", str(ROOT)).replace("{vdd}", f"{vdd:g}")
    return [title, f'.include "{header}"', f'.include "{ring}"', body]


def main():
    try:
        folder, header, ring, vdd = spicerun.environment()
        log = spicerun.simulate(deck_lines(header, ring, vdd), folder / "current.sp")
        values = {name: spicerun.printed(log, name) for name in FIGURES}
    except (spicerun.RunError, ringnet.NetlistError) as error:
        print(f"current: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"period_ms = {(values['tick3'] - values['tick2']) * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
