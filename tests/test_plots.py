# ==============================================================================
# test_plots.py    Datasheet curves from the trim bench's results
# ==============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

CASE = ROOT / "tests" / "cases" / "plots"
TT_LOG = Path("spec/trim/tt_temp_27_vdd_1.8/command.log")
RAMP = Path("spec/trim/tt_temp_27_vdd_1.8/charge_trip/ramp.txt")


@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "timer"
    shutil.copytree(CASE, folder)
    return folder


def replace(path, old, new):
    path.write_text(path.read_text().replace(old, new))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_box_and_supply_read_at_their_points(out):
    box, supply, codes = plots.corner_curves(out, "tt")
    assert box[0] == 31.5 and box[70] == 2.6 and box[27] == 10.09
    assert supply == {1.71: 10.13, 1.8: 10.09, 1.89: 10.08}
    assert codes == {"tc_code": 0, "rng_code": 2, "fc_code": 72}


def test_supply_change_sign_and_size():
    change = plots.supply_change({1.71: 10.2, 1.8: 10.0, 1.89: 9.9})
    assert change[1.71] == pytest.approx(2.0)
    assert change[1.89] == pytest.approx(-1.0)
    assert change[1.8] == 0


def test_ramp_starts_at_release(out):
    times, node, inverter = plots.read_ramp(out)
    # release interpolated at 25 us, first sample after it at 50 us
    assert times[0] == pytest.approx(0.025)
    assert times[-1] == pytest.approx(1.975)
    assert max(node) == 1.8 and inverter[0] == 1.8 and inverter[-1] == 0.0


def test_draws_three_small_pngs(out, tmp_path):
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        with pytest.raises(plots.PlotError, match="matplotlib"):
            plots.draw(out, tmp_path)
        return
    plots.draw(out, tmp_path)
    for name in ("period_temperature.png", "period_supply.png", "stage_ramp.png"):
        size = (tmp_path / name).stat().st_size
        assert 2_000 < size < 100_000


# ------------------------------------------------------------------------------
# Missing or garbled results fail
# ------------------------------------------------------------------------------

def test_missing_corner_fails(out):
    shutil.rmtree(out / "spec/trim/fs_temp_27_vdd_1.8")
    with pytest.raises(plots.PlotError, match="0 trim run folders at fs"):
        plots.corner_curves(out, "fs")


def test_missing_box_point_fails(out):
    replace(out / TT_LOG, "box_40c_ms = 5.1\n", "")
    with pytest.raises(plots.PlotError, match="no box_40c_ms"):
        plots.corner_curves(out, "tt")


def test_garbled_figure_fails(out):
    replace(out / TT_LOG, "supply_1v89_ms = 10.08", "supply_1v89_ms = 10.08ms")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.corner_curves(out, "tt")


def test_negative_period_fails(out):
    replace(out / TT_LOG, "box_70c_ms = 2.6", "box_70c_ms = -2.6")
    with pytest.raises(plots.PlotError, match="not positive"):
        plots.corner_curves(out, "tt")


def test_missing_ramp_fails(out):
    (out / RAMP).unlink()
    with pytest.raises(plots.PlotError, match="missing"):
        plots.read_ramp(out)


def test_garbled_ramp_fails(out):
    replace(out / RAMP, "1.000000e-04  1.800000e+00", "1.000000e-04  nan")
    with pytest.raises(plots.PlotError):
        plots.read_ramp(out)
