# ==============================================================================
# test_current.py    Current bench measurements on stand-in circuits
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spicerun  # noqa: E402
from pwl import bench_parts  # noqa: E402

CASES = ROOT / "tests" / "cases"
CHAIN = ("xsbp", "xop", "xrst1", "xbs", "xbr1", "xdp")
STUB_ANSWER = """let stub_pfet_pa = -mean(i(v.xtimer.xring.xs0.vs_xop))*1e12
print stub_pfet_pa
.endc"""


def stage():
    """A stand-in stage: ngspice's own BSIM4 pfets under the names the bench reads.

    Every pfet conducts from its own 1.8 V source, whose branch current is
    the answer the bench must give for it.
    """
    lines = [".subckt stub_stage"]
    for name in ("xrail",) + CHAIN:
        lines += [f"vs_{name} s_{name} 0 1.8", f"{name} 0 0 s_{name} s_{name} stub_pfet"]
    return lines + [".ends stub_stage"]


def run(case, folder):
    """The current bench's own control section, run on stand-in circuits."""
    control, enables, tick = bench_parts("current.sp", case)
    deck = ["Current measurements on stand-in circuits",
            ".model stub_pmos pmos level=54",
            ".subckt stub_pfet d g s b",
            "msky130_fd_pr__pfet_01v8 d g s b stub_pmos w=1u l=1u",
            ".ends stub_pfet",
            *stage(),
            ".subckt stub_ring", *(f"xs{index} stub_stage" for index in range(5)), ".ends stub_ring",
            ".subckt timer", "xring stub_ring", *enables, ".ends timer",
            "vsup vdd 0 pwl(0 0 10u 1.8)", "rload vdd 0 1meg",
            "xtimer timer", *tick, "rtick tick 0 1meg",
            control.replace("set num_threads=1", "set num_threads=1\nsave v.xtimer.xring.xs0.vs_xop#branch")
                   .replace(".endc", STUB_ANSWER), ".end"]
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    return spicerun.simulate(deck, folder / "current.sp")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_good_sequence(tmp_path):
    text = run("current_good.txt", tmp_path)
    for index in range(5):
        assert spicerun.printed(text, f"rises_en{index}") == 1
    assert spicerun.printed(text, "core_na") == pytest.approx(1800, rel=1e-3)


def test_trip_chain_sums_five_pfets_with_their_sign(tmp_path):
    text = run("current_good.txt", tmp_path)
    each = spicerun.printed(text, "stub_pfet_pa")
    assert each > 0
    assert spicerun.printed(text, "trip_chain_pa") == pytest.approx(len(CHAIN) * each, rel=1e-3)
    assert spicerun.printed(text, "charging_stage_pa") == pytest.approx(each, rel=1e-3)


# ------------------------------------------------------------------------------
# Wrong sequences
# ------------------------------------------------------------------------------

def test_restart_at_stage_zero_fails(tmp_path):
    with pytest.raises(spicerun.RunError, match="did not rise once each"):
        run("current_restart.txt", tmp_path)


def test_stage_passed_over_fails(tmp_path):
    with pytest.raises(spicerun.RunError, match="did not rise once each"):
        run("current_skip.txt", tmp_path)


# ------------------------------------------------------------------------------
# Missing input
# ------------------------------------------------------------------------------

def test_missing_third_tick_fails(tmp_path):
    with pytest.raises(spicerun.RunError, match="tick3"):
        run("current_two_ticks.txt", tmp_path)
