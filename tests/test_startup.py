# ==============================================================================
# test_startup.py    Start-up bench measurements on stand-in enables
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spicerun  # noqa: E402
from pwl import bench_parts  # noqa: E402


def run(case, folder):
    """The start-up bench's own control section, run on the stand-in enables."""
    control, enables, tick = bench_parts("startup.sp", case)
    deck = ["Start-up measurements on stand-in enables",
            ".subckt stub_stage", "rnode x 0 1k", ".ends stub_stage",
            ".subckt stub_ring", "xs0 stub_stage", ".ends stub_ring",
            ".subckt timer", "xring stub_ring", *enables, ".ends timer",
            "vsup vdd 0 pwl(0 0 10u 1.8)", "xtimer timer", *tick, "rtick tick 0 1meg",
            control, ".end"]
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    return spicerun.simulate(deck, folder / "startup.sp")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_good_sequence(tmp_path):
    text = run("startup_good.txt", tmp_path)
    assert spicerun.printed(text, "first_tick_periods") == pytest.approx((4.001 - 0.01) / 5.0, rel=1e-3)
    assert spicerun.printed(text, "charging_stages") == 1
    assert spicerun.printed(text, "enable_rises") == 10
    assert spicerun.printed(text, "handoff_skips") == 0


def test_token_round_again_fails(tmp_path):
    with pytest.raises(spicerun.RunError, match="left its order"):
        run("startup_lap.txt", tmp_path)


# ------------------------------------------------------------------------------
# Worst sample, in both orders
# ------------------------------------------------------------------------------

def test_two_stages_before_none(tmp_path):
    assert spicerun.printed(run("startup_two_then_none.txt", tmp_path), "charging_stages") == 2


def test_no_stage_before_two(tmp_path):
    assert spicerun.printed(run("startup_none_then_two.txt", tmp_path), "charging_stages") == 2


# ------------------------------------------------------------------------------
# Missing input
# ------------------------------------------------------------------------------

def test_missing_second_tick_fails(tmp_path):
    with pytest.raises(spicerun.RunError, match="tick2"):
        run("startup_one_tick.txt", tmp_path)
