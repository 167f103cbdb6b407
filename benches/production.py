#!/usr/bin/env python3
# ==============================================================================
# production.py    Production trim of one corner, codes recorded
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import trim     # noqa: E402


def main():
    bench = trim.Bench()

    # TC sweep and range step
    swept, tc_code, slope, _ = trim.settle_range(bench)
    print(f"tc_code = {tc_code}")
    print(f"tc_slope_pct = {100 * slope:.4g}")
    print(f"tc_sweep_range = {swept}")

    # search with the engine
    rng_code, fc_code, period, done_at, failed = trim.search(bench, tc_code)
    print(f"rng_code = {rng_code}")
    print(f"fc_code = {fc_code}")
    print("engine_done = 1")
    print(f"engine_fail = {failed}")
    print(f"range_settled = {int(rng_code == swept)}")
    print(f"done_ms = {done_at * 1e3:.4f}")
    print(f"period_ms = {period * 1e3:.6g}")
    print(f"period_signed_pct = {measure.period_signed_pct(period):.4g}")
    print(f"period_error_pct = {measure.period_error_pct(period):.4g}")

    # An engine fail is a result of this corner, not a failed run, so it is
    # printed and left to the table.
    if failed:
        print("production: the engine raised fail, so no code is fit for fusing", file=sys.stderr)

    for name, seconds in bench.walls.items():
        print(f"wall_{name}_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (trim.BenchError, measure.MeasureError) as error:
        print(f"production: {error}", file=sys.stderr)
        sys.exit(1)
