# ==============================================================================
# test_array.py    Frequency array LSB and step DNL
# ==============================================================================

import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

# The bench is loaded from its file because the standard library's array
# module, which pytest has already imported, holds the name array.
SPEC = importlib.util.spec_from_file_location("array_bench", ROOT / "benches/array.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

UNIT    = 0.16e-12
C0      = 1.85e-12
IDEAL   = [C0 + UNIT * code for code in range(128)]


def from_steps(steps):
    """Capacitance at every code from the 127 step widths, in units."""
    caps = [C0]
    for step in steps:
        caps.append(caps[-1] + UNIT * step)
    return caps


def one_odd_step(code, width):
    """Step code is width units and the others share what is left of 127."""
    rest = (127 - width) / 126
    return from_steps([width if step == code else rest for step in range(127)])


# ------------------------------------------------------------------------------
# LSB and step DNL
# ------------------------------------------------------------------------------

def test_lsb_is_the_full_scale_over_127():
    assert measure.array_lsb(IDEAL) == pytest.approx(UNIT, rel=1e-12)
    assert measure.array_lsb(from_steps([1] * 126 + [0])) == pytest.approx(UNIT * 126 / 127, rel=1e-12)


def test_straight_line_gives_no_dnl():
    dnls = measure.array_dnl(IDEAL)
    assert len(dnls) == 127
    assert max(map(abs, dnls)) == pytest.approx(0, abs=1e-9)


def test_step_two_lsb_wide():
    dnls = measure.array_dnl(one_odd_step(40, 2))
    assert dnls[40] == pytest.approx(1, rel=1e-9)
    assert dnls[39] == pytest.approx(-1 / 126, rel=1e-9)
    assert dnls[41] == pytest.approx(-1 / 126, rel=1e-9)
    assert measure.worst_dnl(dnls) == (pytest.approx(1, rel=1e-9), 40)


def test_step_of_zero_width():
    dnls = measure.array_dnl(one_odd_step(90, 0))
    assert dnls[90] == pytest.approx(-1, rel=1e-9)
    assert dnls[0] == pytest.approx(1 / 126, rel=1e-9)
    assert measure.worst_dnl(dnls) == (pytest.approx(1, rel=1e-9), 90)


def test_dnl_scales_with_the_lsb_not_the_unit():
    caps = [C0 + 3 * (cap - C0) for cap in one_odd_step(40, 2)]
    assert measure.array_dnl(caps)[40] == pytest.approx(1, rel=1e-9)


# ------------------------------------------------------------------------------
# Worst step
# ------------------------------------------------------------------------------

def two_odd_steps(low_width, high_width):
    """Step 20 and step 70 of the given widths, the rest even."""
    rest = (127 - low_width - high_width) / 125
    widths = {20: low_width, 70: high_width}
    return from_steps([widths.get(step, rest) for step in range(127)])


@pytest.mark.parametrize("low_width, high_width, expected", [
    (1.5, 0.3, (0.7, 70)),
    (0.3, 1.5, (0.7, 20)),
    (1.8, 0.6, (0.8, 20)),
    (0.6, 1.8, (0.8, 70)),
])
def test_worst_step_by_magnitude(low_width, high_width, expected):
    dnls = measure.array_dnl(two_odd_steps(low_width, high_width))
    assert measure.worst_dnl(dnls) == (pytest.approx(expected[0], rel=1e-9), expected[1])


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert measure.worst_dnl([0.1, -0.3, 0.2]) == (pytest.approx(0.3), 1)
    assert measure.worst_dnl([0.2, -0.3, 0.1]) == (pytest.approx(0.3), 1)
    assert measure.worst_dnl([0.4, -0.3]) == (pytest.approx(0.4), 0)
    assert measure.worst_dnl([-0.3, 0.4]) == (pytest.approx(0.4), 1)


def test_worst_tie_goes_to_the_lower_code():
    assert measure.worst_dnl([0.0, -0.2, 0.2]) == (pytest.approx(0.2), 1)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("caps", [IDEAL[:127], IDEAL + [C0], [], None, C0, "x" * 128])
def test_wrong_number_of_caps_fails(caps):
    with pytest.raises(measure.MeasureError):
        measure.array_dnl(caps)
    with pytest.raises(measure.MeasureError):
        measure.array_lsb(caps)


@pytest.mark.parametrize("garbled", ["1.85e-12", None, True, math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("code", [0, 64, 127])
def test_garbled_cap_fails(garbled, code):
    caps = list(IDEAL)
    caps[code] = garbled
    with pytest.raises(measure.MeasureError):
        measure.array_dnl(caps)


@pytest.mark.parametrize("top", [C0, C0 - UNIT])
def test_non_positive_lsb_fails(top):
    caps = list(IDEAL)
    caps[127] = top
    with pytest.raises(measure.MeasureError, match="LSB"):
        measure.array_dnl(caps)


@pytest.mark.parametrize("dnls", [[], None, [0.1, math.nan], [0.1, "0.2"]])
def test_worst_of_garbled_dnl_fails(dnls):
    with pytest.raises(measure.MeasureError):
        measure.worst_dnl(dnls)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_steps_through_every_code(tmp_path):
    lines = bench.deck(tmp_path / "header.spice", ROOT / "spice/ring.spice", 1.71)
    assert "vnode xring.xs0.x 0 dc 0.4 ac 1" in lines
    assert "set num_threads=1" in lines
    assert sum(line == "ac lin 1 10000 10000" for line in lines) == 128
    assert [line for line in lines if line.startswith("print ")] == [f"print admittance_{code}" for code in range(128)]
    at_code_5 = lines.index("let admittance_5 = imag(-i(vnode))")
    levels = lines[at_code_5 - 15:at_code_5 - 1]
    assert levels == ([f"alter vtie_tc{bit} dc = 0" for bit in range(4)]
                      + [f"alter vtie_rng{bit} dc = {1.71 if bit in (0, 1) else 0}" for bit in range(3)]
                      + [f"alter vtie_fc{bit} dc = {1.71 if bit in (0, 2) else 0}" for bit in range(7)])
    assert "rtie_fc6 fc6 fc6_src 10k" in "\n".join(lines)
