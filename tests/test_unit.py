# ==============================================================================
# test_unit.py    Charging-unit bench arithmetic
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun  # noqa: E402
import unit  # noqa: E402


def test_supply_slope_known_answer():
    trips = {1.71: 0.710, 1.8: 0.712, 1.89: 0.728}
    assert unit.supply_slope(trips) == pytest.approx(0.1)


def test_supply_slope_keeps_its_sign_in_either_order():
    falling = {1.89: 0.700, 1.71: 0.718}
    assert unit.supply_slope(falling) == pytest.approx(-0.1)
    assert unit.supply_slope(dict(reversed(list(falling.items())))) == pytest.approx(-0.1)


def test_supply_slope_needs_two_supplies():
    with pytest.raises(spicerun.RunError):
        unit.supply_slope({1.8: 0.7})


def test_falls_in_both_orders():
    assert unit.falls(2e-9, 1e-9) == 1
    assert unit.falls(1e-9, 2e-9) == 0


def test_falls_rejects_garbled_current():
    with pytest.raises(spicerun.RunError):
        unit.falls(float("nan"), 1e-9)
    with pytest.raises(spicerun.RunError):
        unit.falls("1e-9", 1e-9)
