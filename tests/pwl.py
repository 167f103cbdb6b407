# ==============================================================================
# pwl.py    Stand-in enable and tick sources from a case file
# ==============================================================================

import re
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases"
EDGE_MS = 1e-5


def sources(case):
    """Voltage sources for the enables and tick, from a case's high intervals in ms."""
    lines = []
    for row in (CASES / case).read_text().splitlines():
        if not row.strip() or row.startswith("#"):
            continue
        name, *times = row.split()
        times = [float(time) for time in times]
        points = ["0 0"]
        for start, end in zip(times[0::2], times[1::2]):
            points += [f"{start}m 0", f"{start + EDGE_MS}m 1.8", f"{end}m 1.8", f"{end + EDGE_MS}m 0"]
        lines.append(f"v{name} {name} 0 pwl({' '.join(points)})")
    return lines


def bench_parts(bench, case):
    """A bench deck's control section, and a case's enable and tick sources."""
    text = (Path(__file__).resolve().parent.parent / "benches" / bench).read_text()
    control = re.search(r"^\.control$.*?^\.endc$", text, re.S | re.M)[0]
    lines = sources(case)
    enables = [line for line in lines if not line.startswith("vtick")]
    tick = [line for line in lines if line.startswith("vtick")]
    return control, enables, tick
