# ==============================================================================
# test_engine.py    Trim engine against short tick pulses
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ENGINE = ROOT / "rtl" / "trim_engine.sv"
BENCH = ROOT / "tests" / "cases" / "engine_tick.sv"


def run(folder, period_us, high_us, engine=ENGINE):
    binary = folder / "engine_tick.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    f"-Pengine_tick.TICK_PERIOD_US={period_us}",
                    f"-Pengine_tick.TICK_HIGH_US={high_us}",
                    str(engine), str(BENCH)], check=True, capture_output=True, text=True)
    text = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
    found = re.search(r"rng = (\d+) fc = (\d+)", text)
    if not found:
        raise AssertionError(f"no result from the engine bench: {text!r}")
    return int(found.group(1)), int(found.group(2))


def test_fast_ring_with_short_ticks_reads_as_fast(tmp_path):
    # 60 us pulses between 100 us reference edges: a level sampler sees none
    assert run(tmp_path, 400.0, 60.0) == (0, 127)


def test_slow_ring_reads_as_slow(tmp_path):
    assert run(tmp_path, 30000.0, 6000.0) == (7, 0)


def test_ring_between_thresholds_reads_as_fast_range_and_slow_fine(tmp_path):
    # 10.5 ms: under the range step's 11 ms, over the fine step's 10 ms
    assert run(tmp_path, 10500.0, 2100.0) == (0, 0)


def test_missing_engine_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        run(tmp_path, 400.0, 60.0, engine=tmp_path / "absent.sv")
