# ==============================================================================
# test_model.py    Known answers for the model fit and its error figure
# ==============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

CASES = ROOT / "tests" / "cases"


def params_from(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            params[words[0]] = float(words[1])
    return params


PARAMS = params_from(CASES / "model_params.txt")


# ------------------------------------------------------------------------------
# Error figure
# ------------------------------------------------------------------------------

def test_signed_error_known_answer():
    assert model.signed_error_pct(10.2e-3, 10.0e-3) == pytest.approx(2.0)
    assert model.signed_error_pct(9.8e-3, 10.0e-3) == pytest.approx(-2.0)


def test_error_is_against_the_transistors():
    # 20 % over the ring, not 16.7 % under the model
    assert model.signed_error_pct(12e-3, 10e-3) == pytest.approx(20.0)


def test_worst_error_in_both_orders():
    assert model.worst_error_pct([1.0, -2.5, 2.0]) == pytest.approx(2.5)
    assert model.worst_error_pct([2.0, -2.5, 1.0]) == pytest.approx(2.5)
    assert model.worst_error_pct([-1.0, 3.0]) == pytest.approx(3.0)
    assert model.worst_error_pct([3.0, -1.0]) == pytest.approx(3.0)


def test_missing_error_fails():
    with pytest.raises(model.ModelError):
        model.worst_error_pct([])
    with pytest.raises(model.measure.MeasureError):
        model.worst_error_pct([1.0, float("nan")])
    with pytest.raises(model.measure.MeasureError):
        model.signed_error_pct(10e-3, 0.0)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def test_branch_fit_recovers_a_known_curve():
    volts = [0.005 * step for step in range(81)]
    currents = [2e-9 * math.exp(-5.0 * volt - 0.5 * volt * volt) for volt in volts]
    log_zero, fall, bend = model.branch_fit(volts, currents, 0.34)
    assert math.exp(log_zero) == pytest.approx(2e-9, rel=1e-6)
    assert fall == pytest.approx(5.0, rel=1e-6)
    assert bend == pytest.approx(0.5, rel=1e-5)


def test_branch_fit_rejects_a_current_that_stops():
    volts = [0.01 * step for step in range(40)]
    currents = [1e-9 - 3e-9 * volt for volt in volts]
    with pytest.raises(model.ModelError, match="branch current"):
        model.branch_fit(volts, currents, 0.39)


def test_polynomial_known_answer():
    xs = [-27, -12, 0, 18, 43]
    assert model.polynomial(xs, [1 + 0.02 * x - 3e-4 * x * x for x in xs], 2) == pytest.approx([1, 0.02, -3e-4])


def test_too_few_points_fail():
    with pytest.raises(model.ModelError, match="cannot fit"):
        model.polynomial([0.0, 1.0], [1.0, 2.0], 2)


def test_leak_integral_of_an_exponential():
    # integral of dV / (I0 exp(-f V)) = (exp(f Vb) - 1) / (f I0)
    params = dict(PARAMS, native_temp=0.0, native_temp_2=0.0, native_supply=0.0, native_fall=5.0,
                  native_fall_temp=0.0, native_fall_temp_2=0.0, native_bend=0.0, i_native=1e-8,
                  range_units_2=1.0, boost_onset=0.34, boost_onset_temp=0.0, boost_onset_temp_2=0.0)
    expected = (math.exp(5.0 * 0.34) - 1) / (5.0 * 1e-8)
    assert model.leak_part(params, 27.0, 1.8, 0, 2) == pytest.approx(expected, rel=1e-7)


def own_transients(params, rng):
    """Transient times made by the model itself, keyed as the bench keys them."""
    times = {}
    top = model.REST_CODES[-1]
    for temp in model.REST_TEMPS:
        for fc in model.REST_CODES:
            times[(temp, model.VDD_REF, 0, fc)] = model.stage_seconds(params, temp, model.VDD_REF, 0, rng, fc)
    for vdd in model.FIT_SUPPLIES:
        times[(model.TEMP_REF, vdd, 0, top)] = model.stage_seconds(params, model.TEMP_REF, vdd, 0, rng, top)
    for temp in model.TC_FIT_TEMPS:
        for fc in (model.REST_CODES if temp == model.TEMP_REF else (top,)):
            times[(temp, model.VDD_REF, model.TC_SWEEP, fc)] = model.stage_seconds(
                params, temp, model.VDD_REF, model.TC_SWEEP, rng, fc)
    return times


def test_rest_fit_recovers_its_own_model():
    rng = 2
    caps = {fc: model.capacitance(PARAMS, fc) for fc in model.REST_CODES}
    fitted = dict(PARAMS, **model.rest_fit(PARAMS, own_transients(PARAMS, rng), rng, caps))
    assert fitted["rest_power_tc"] == pytest.approx(PARAMS["rest_power_tc"], rel=1e-6)
    assert fitted["rest_power_tc_temp"] == pytest.approx(PARAMS["rest_power_tc_temp"], rel=1e-6)
    assert fitted["rest_power_tc_cap"] == pytest.approx(PARAMS["rest_power_tc_cap"], rel=1e-6)
    for temp, vdd, tc, fc in ((0, 1.8, 0, 80), (70, 1.8, 0, 40), (27, 1.71, 0, 100), (45, 1.89, 0, 64),
                              (27, 1.8, 15, 72), (0, 1.8, 8, 30)):
        assert model.stage_seconds(fitted, temp, vdd, tc, rng, fc) == pytest.approx(
            model.stage_seconds(PARAMS, temp, vdd, tc, rng, fc), rel=1e-6)


def test_tc_share_known_answer():
    # one TC unit equal to the natives at the onset doubles the current
    params = dict(PARAMS, native_temp=0.0, native_temp_2=0.0, native_supply=0.0, native_fall=0.0,
                  native_fall_temp=0.0, native_fall_temp_2=0.0, native_bend=0.0, i_native=1e-9,
                  pmos_temp=0.0, pmos_temp_2=0.0, pmos_supply=0.0, pmos_fall=0.0, pmos_fall_temp=0.0,
                  pmos_fall_temp_2=0.0, pmos_bend=0.0, i_pmos=1e-9, range_units_2=1.0, rest_power_tc=0.8,
                  rest_power_tc_temp=-0.002, rest_power_tc_cap=-0.1, boost_onset_temp=0.0,
                  boost_onset_temp_2=0.0, c_zero=0.0, c_unit=1e-13)
    assert model.tc_share(params, 27.0, 1.8, 0, 2, 127) == pytest.approx(1.0)
    assert model.tc_share(params, 27.0, 1.8, 1, 2, 127) == pytest.approx(0.5 ** 0.8, rel=1e-9)
    assert model.tc_share(params, 27.0, 1.8, 3, 2, 127) == pytest.approx(0.25 ** 0.8, rel=1e-9)
    assert model.tc_share(params, 77.0, 1.8, 1, 2, 127) == pytest.approx(0.5 ** 0.7, rel=1e-9)
    # a node of C(127) / e raises the power by 0.1
    assert model.tc_share(params, 27.0, 1.8, 1, 2, 127 / math.e) == pytest.approx(0.5 ** 0.9, rel=1e-9)


def test_rest_shorter_than_the_leak_fails():
    times = {(temp, vdd, tc, fc): 1e-6 for temp in model.REST_TEMPS for vdd in (1.71, 1.8, 1.89)
             for tc in (0, model.TC_SWEEP) for fc in model.REST_CODES}
    with pytest.raises(model.ModelError, match="shorter"):
        model.rest_fit(PARAMS, times, 2, {fc: model.capacitance(PARAMS, fc) for fc in model.REST_CODES})


def test_tc_fit_needs_a_tc_current():
    params = dict(PARAMS, i_pmos=1e-6 * PARAMS["i_pmos"])
    caps = {fc: model.capacitance(params, fc) for fc in model.REST_CODES}
    with pytest.raises(model.ModelError, match="too little"):
        model.rest_fit(params, own_transients(params, 2), 2, caps)


def test_range_pick_lands_near_ten_ms():
    rng, fc = model.pick_range(PARAMS, 27.0, 1.8, 0)
    period = model.STAGES * model.stage_seconds(PARAMS, 27.0, 1.8, 0, rng, fc)
    assert period == pytest.approx(10e-3, rel=0.01)
    assert 0 <= fc <= 127


def test_second_code_stays_in_the_array():
    assert model.second_code(100) == 60
    assert model.second_code(20) == 60


# ------------------------------------------------------------------------------
# Noise levels
# ------------------------------------------------------------------------------

def test_flicker_coefficient_known_answer():
    freqs = [10 ** (-5 + 0.1 * step) for step in range(120)]
    spectrum = [4e-24 + 3e-27 / frequency for frequency in freqs]
    assert model.flicker_coefficient(freqs, spectrum) == pytest.approx(3e-27, rel=1e-6)


def test_flicker_sweep_that_starts_too_high_fails():
    freqs = [10 ** (1 + 0.1 * step) for step in range(50)]
    with pytest.raises(model.ModelError, match="must reach"):
        model.flicker_coefficient(freqs, [1e-24] * len(freqs))


def test_flicker_level_adds_path_and_inverter():
    # path: B / I^2 = 1e-9 at both points; inverter: 1e-10 V^2 / (1000 V/s * 1e-3 s)^2 = 1e-10
    level = model.flicker_level([4e-27, 1e-27], [2e-9, 1e-9], 1e-10, 1000.0, 1e-3)
    assert level == pytest.approx(1e-9 + 1e-10, rel=1e-9)
    # half the slope, four times the inverter's share
    assert model.flicker_level([4e-27, 1e-27], [2e-9, 1e-9], 1e-10, 500.0, 1e-3) == pytest.approx(1e-9 + 4e-10, rel=1e-9)
    with pytest.raises(model.measure.MeasureError, match="slope must be positive"):
        model.flicker_level([4e-27, 1e-27], [2e-9, 1e-9], 1e-10, -1000.0, 1e-3)


def test_allan_floor_known_answer():
    assert model.allan_floor_ppm(1e-10) == pytest.approx(1e6 * math.sqrt(2 * math.log(2) * 1e-10))
    with pytest.raises(model.ModelError):
        model.allan_floor_ppm(-1e-10)


# ------------------------------------------------------------------------------
# Header and names
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Onset from a coarse sweep and a fine one across its bracket
# ------------------------------------------------------------------------------

def falling_inverter(volts):
    # falls through 0.9 V at 0.1 ln 2 = 69.31 mV, curved so that a coarse
    # step alone misplaces the crossing
    return [1.8 * math.exp(-volt / 0.1) for volt in volts]


def sweep(start, stop, step):
    count = round((stop - start) / step)
    volts = [start + index * step for index in range(count + 1)]
    return volts, falling_inverter(volts)


def test_onset_from_the_fine_sweep():
    onset_at = model.bracket_onset(sweep(0.0, 0.7, 0.025), sweep(0.05, 0.075, 0.005), 0.9)
    assert onset_at == pytest.approx(0.1 * math.log(2), abs=1e-4)
    # the coarse step alone is 0.5 mV out
    coarse = model.box.dc_trip(*sweep(0.0, 0.7, 0.025), 0.9)
    assert abs(coarse - 0.1 * math.log(2)) > 3e-4


def test_onset_sweep_off_its_bracket_fails():
    with pytest.raises(model.ModelError, match="not across the coarse step"):
        model.bracket_onset(sweep(0.0, 0.7, 0.025), sweep(0.075, 0.1, 0.005), 0.9)


def test_onset_never_reached_fails():
    with pytest.raises(model.ModelError, match="never falls"):
        model.bracket_onset(sweep(0.0, 0.7, 0.025), sweep(0.05, 0.075, 0.005), 1e-6)


def test_onset_sweep_with_a_missing_value_fails():
    volts, inverter = sweep(0.0, 0.7, 0.025)
    with pytest.raises(model.ModelError, match="node voltages against"):
        model.bracket_onset((volts, inverter[:-1]), sweep(0.05, 0.075, 0.005), 0.9)


def test_corner_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 0\n.param vdd=1.71\n")
    assert model.corner_temperature(header) == 0.0
    header.write_text("* ss\n.param vdd=1.71\n")
    with pytest.raises(model.ModelError, match="0 .temp lines"):
        model.corner_temperature(header)


def test_point_names():
    assert model.point_name(0, 1.71, 40) == "error_0c_1v71v_fc40_pct"
    assert model.point_name(27, 1.8, 72, 15) == "error_27c_1v80v_tc15_fc72_pct"


# ------------------------------------------------------------------------------
# The SystemVerilog model against its Python equations
# ------------------------------------------------------------------------------


@pytest.fixture(scope="module")
def tester(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is missing")
    return model.compile_model(tmp_path_factory.mktemp("model"))


@pytest.mark.parametrize("temp, vdd, codes", [(27, 1.8, (0, 2, 72)), (0, 1.71, (5, 3, 20)), (70, 1.89, (15, 1, 127))])
def test_icarus_matches_the_equations(tester, temp, vdd, codes):
    period = model.model_period(tester, CASES / "model_params.txt", temp, vdd, codes)
    assert period == pytest.approx(model.STAGES * model.stage_seconds(PARAMS, temp, vdd, *codes), rel=1e-6)


@pytest.mark.parametrize("case, message", [("model_params_garbled.txt", "not a name and a number"),
                                           ("model_params_short.txt", "is missing"),
                                           ("model_params_absent.txt", "cannot open")])
def test_bad_parameter_files_fail(tester, case, message):
    with pytest.raises(model.ModelError, match=message):
        model.model_period(tester, CASES / case, 27, 1.8, (0, 2, 72))


def test_noise_changes_periods_by_seed(tester, tmp_path):
    runs = []
    for seed in (1, 1, 2):
        done = subprocess.run(["vvp", "-n", str(tester), f"+timer_params={CASES / 'model_params.txt'}",
                               f"+timer_seed={seed}", "+vdd=1.8", "+temp=27", "+tc=0", "+rng=2", "+fc=72",
                               "+periods=20"], capture_output=True, text=True)
        runs.append(model.spicerun.printed(done.stdout, "period_s"))
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]
