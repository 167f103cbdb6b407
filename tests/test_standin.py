# ==============================================================================
# test_standin.py    Own judgement of the rows signoff left unjudged
# ==============================================================================

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "signoff"))
import standin  # noqa: E402

CASE = ROOT / "tests" / "cases" / "standin"


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def run(folder):
    return standin.stand_in(folder / "timer.toml", folder, folder / "pending", root=folder)


def set_value(folder, row, where, value):
    path = folder / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    lines = [line if not line.startswith(f"{row},{where},") else
             ",".join([row, where, value] + line.split(",")[3:]) for line in lines]
    path.write_text("\n".join(lines) + "\n")


def drop_value(folder, row, where):
    path = folder / "spec" / "values.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith(f"{row},{where},")]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_rows_after_the_crash_are_judged(case):
    failed, lines = run(case)
    assert failed == 0
    text = "\n".join(lines)
    assert "met      supply: 3 values from 0.08 to 11.9" in text
    assert "met      charge: 3 values from 3260 to 6100" in text
    assert "met      slope: 3 values from -0.029 to 0" in text
    assert "pending  drift: on signoff/pending, 3 values from 30000 to 42000" in text
    assert "stretch  drift_stretch" in text
    assert "pending  model: on signoff/pending, 0 values" in text
    assert "caught   fault cap_unit: caught by spec:first_tick" in text
    # judged by signoff before the crash, so not judged again
    assert "typical" not in text


def test_value_over_a_maximum_misses(case):
    set_value(case, "supply", "ss_cold", "12.1")
    failed, lines = run(case)
    assert failed == 1
    assert any(line.startswith("MISSED   supply") and "12.1 at ss_cold" in line for line in lines)


@pytest.mark.parametrize("where", ["tt", "ff_hot"])
def test_miss_found_wherever_it_stands(case, where):
    set_value(case, "supply", where, "13")
    failed, lines = run(case)
    assert failed == 1
    assert any(f"13 at {where}" in line for line in lines)


def test_value_under_a_minimum_misses(case):
    # a negative charge is under the minimum, not a magnitude inside it
    set_value(case, "charge", "ff_hot", "-3260")
    failed, _ = run(case)
    assert failed == 1


def test_own_row_judged_in_both_signs(case):
    set_value(case, "slope", "tt", "-0.09")
    assert run(case)[0] == 1
    set_value(case, "slope", "tt", "0.09")
    assert run(case)[0] == 1


def test_missing_corner_misses(case):
    drop_value(case, "charge", "ss_cold")
    failed, lines = run(case)
    assert failed == 1
    assert "MISSED   charge: 2 values, 3 expected" in lines


def test_nothing_to_stand_in_for_without_the_crash(case):
    report = json.loads((case / "report.json").read_text())
    report["checks"]["spec"]["items"][1] = {"name": "supply", "status": "pass", "text": "ok"}
    report["checks"]["faults"]["items"][0] = {"name": "cap_unit", "status": "pass", "text": "caught"}
    (case / "report.json").write_text(json.dumps(report))
    failed, lines = run(case)
    assert failed == 0
    assert lines == ["signoff judged every row of the spec check", "signoff judged fault cap_unit: pass"]


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def test_fault_not_caught_when_its_row_passes_with_it(case):
    path = case / "faults" / "cap_unit" / "run" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"][0]["status"] = "pass"
    path.write_text(json.dumps(report))
    failed, lines = run(case)
    assert failed == 1
    assert "MISSED   fault cap_unit: first_tick is pass with the fault" in lines


def test_fault_counts_nothing_when_its_row_misses_without_it(case):
    set_value(case, "first_tick", "tt", "2.5")
    failed, lines = run(case)
    assert failed == 2
    assert "MISSED   fault cap_unit: first_tick is not met without the fault, so it can catch nothing" in lines


def add_fault(folder, name, row, status):
    """A second fault, on a row that signoff left unjudged, with its faulted run."""
    with open(folder / "timer.toml", "a") as stream:
        stream.write(f'\n[[fault]]\nname  = "{name}"\npatch = "{name}.patch"\nfails = "spec:{row}"\n')
    report = json.loads((folder / "report.json").read_text())
    report["checks"]["faults"]["items"].append(
        {"name": name, "status": "error", "text": "spec does not run without the fault either"})
    (folder / "report.json").write_text(json.dumps(report))
    faulted = folder / "faults" / name / "run"
    faulted.mkdir(parents=True)
    items = [{"name": row, "status": status, "text": "12.6 % (at most 12) at tt"}]
    (faulted / "report.json").write_text(json.dumps({"checks": {"spec": {"status": status, "items": items}}}))


def test_second_fault_judged_beside_the_first(case):
    add_fault(case, "tick_level", "supply", "fail")
    failed, lines = run(case)
    assert failed == 0
    assert "caught   fault cap_unit: caught by spec:first_tick: 67.8 periods (at most 2) at ff_hot" in lines
    assert "caught   fault tick_level: caught by spec:supply: 12.6 % (at most 12) at tt" in lines


def test_second_fault_missed_alone(case):
    add_fault(case, "tick_level", "supply", "pass")
    failed, lines = run(case)
    assert failed == 1
    assert "MISSED   fault tick_level: supply is pass with the fault" in lines
    assert any(line.startswith("caught   fault cap_unit") for line in lines)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_garbled_value_fails(case):
    set_value(case, "supply", "tt", "0.4x")
    with pytest.raises(standin.StandInError, match="no number"):
        run(case)


def test_missing_values_fail(case):
    (case / "spec" / "values.csv").unlink()
    with pytest.raises(standin.StandInError, match="values.csv is missing"):
        run(case)


def test_missing_faulted_report_fails(case):
    (case / "faults" / "cap_unit" / "run" / "report.json").unlink()
    with pytest.raises(standin.StandInError, match="report.json is missing"):
        run(case)


def test_garbled_report_fails(case):
    (case / "report.json").write_text("{not json")
    with pytest.raises(standin.StandInError, match="report.json"):
        run(case)


def test_command_line_fails_on_a_miss(case, monkeypatch, capsys):
    set_value(case, "supply", "tt", "20")
    monkeypatch.chdir(case)
    assert standin.main(["standin.py", "timer.toml", ".", "pending"]) == 1
    assert "standin: FAIL, 1 missed" in capsys.readouterr().out
