# ==============================================================================
# test_ringnet.py    Stage 0 cut out of a schematic or an extracted ring
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ringnet  # noqa: E402

CASES = ROOT / "tests" / "cases"
FLAT = CASES / "ring_flat.spice"
HIERARCHICAL = CASES / "ring_hierarchical.spice"
SCHEMATIC = ROOT / "spice" / "ring.spice"


def element_names(subckt):
    return [line.split()[0] for line in subckt.splitlines()[1:-1]]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_flat_stage_keeps_stage_zero_and_shared_parts():
    # X1 and X6 are stage 1's, C1 and C2 couple to stage 1: all four go
    assert element_names(ringnet.one_stage(FLAT)) == ["X0", "X2", "X3", "X4", "X5", "C0", "C3"]


def test_hierarchical_stage_keeps_xs0_and_the_bias():
    assert element_names(ringnet.one_stage(HIERARCHICAL)) == ["xbias", "xs0"]


def test_stage_ports_lead_with_supply_enable_and_trip():
    first = ringnet.one_stage(FLAT).splitlines()[0].split()
    assert first[:6] == [".subckt", "trim_stage", "vdd", "vss", "en0", "trip0"]
    assert first[-1] == "fc6" and len(first) == 2 + 4 + 14


def test_stage_net_names_follow_the_form():
    assert ringnet.stage_net(FLAT, "xone", "x") == "xone.xs0_x"
    assert ringnet.stage_net(HIERARCHICAL, "xone", "x") == "xone.xs0.x"
    assert ringnet.stage_net(FLAT, "xtimer.xring", "x", 4) == "xtimer.xring.xs4_x"
    assert ringnet.stage_net(HIERARCHICAL, "xtimer.xring", "x", 4) == "xtimer.xring.xs4.x"


def test_flat_device_found_by_its_connections_in_either_channel_order():
    # the rail switch of stage 0 is X0; stage 1's is X1 with drain and source swapped
    assert ringnet.device_path(FLAT, SCHEMATIC, 0, "xrail") == "x0"
    assert ringnet.device_path(FLAT, SCHEMATIC, 1, "xrail") == "x1"


def test_flat_device_with_shared_gate_and_port_end():
    assert ringnet.device_path(FLAT, SCHEMATIC, 0, "xsbp") == "x3"
    assert ringnet.device_path(FLAT, SCHEMATIC, 0, "xdp") == "x4"


def test_hierarchical_device_keeps_its_schematic_path():
    assert ringnet.device_path(HIERARCHICAL, SCHEMATIC, 3, "xrail") == "xs3.xrail"


# ------------------------------------------------------------------------------
# Missing, ambiguous and garbled input
# ------------------------------------------------------------------------------

def test_two_matching_devices_fail():
    with pytest.raises(ringnet.NetlistError, match="2 devices"):
        ringnet.device_path(CASES / "ring_twin.spice", SCHEMATIC, 0, "xrail")


def test_device_absent_from_the_extraction_fails():
    with pytest.raises(ringnet.NetlistError, match="0 devices"):
        ringnet.device_path(FLAT, SCHEMATIC, 0, "xop")


def test_device_absent_from_the_schematic_fails():
    with pytest.raises(ringnet.NetlistError, match="no device xnone"):
        ringnet.device_path(FLAT, SCHEMATIC, 0, "xnone")


def test_ring_without_stage_names_fails():
    with pytest.raises(ringnet.NetlistError, match="neither"):
        ringnet.one_stage(CASES / "ring_unnamed.spice")


def test_unclosed_ring_fails():
    with pytest.raises(ringnet.NetlistError, match="no complete subcircuit ring"):
        ringnet.one_stage(CASES / "ring_unclosed.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        ringnet.one_stage(tmp_path / "absent.spice")
