# ==============================================================================
# test_trimmed_codes.py    Codes table from trim logs
# ==============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import trimmed_codes  # noqa: E402
from trimmed_codes import CodesError  # noqa: E402

LOG = ROOT / "tests" / "cases" / "trim_command.log"
CORNERS = {"tt": "tt", "ss_cold": "ss", "ff_hot": "ff", "sf": "sf", "fs": "fs"}


def run_folder(tmp_path, edits=None):
    """A run folder with the case log at every corner, one corner's lines edited."""
    edits = edits or {}
    for corner in CORNERS:
        folder = tmp_path / "spec" / "trim" / f"{corner}_temp_27_vdd_1.8"
        folder.mkdir(parents=True)
        text = LOG.read_text()
        for old, new in edits.get(corner, []):
            assert old in text
            text = text.replace(old, new)
        (folder / "command.log").write_text(text)
    return tmp_path


def test_known_codes_at_every_process(tmp_path):
    codes = trimmed_codes.table(run_folder(tmp_path, {"fs": [("rng_code = 2", "rng_code = 5"),
                                                             ("fc_code = 71", "fc_code = 50")]}))
    assert codes == {"tt": (0, 2, 71), "ss": (0, 2, 71), "ff": (0, 2, 71), "sf": (0, 2, 71), "fs": (0, 5, 50)}
    text = trimmed_codes.text(codes, "a test")
    assert "[fs]\ntc  = 0\nrng = 5\nfc  = 50\n" in text


def test_written_table_reads_back(tmp_path):
    sys.path.insert(0, str(ROOT / "benches"))
    import jitter
    codes = trimmed_codes.table(run_folder(tmp_path / "run"))
    path = tmp_path / "codes.toml"
    path.write_text(trimmed_codes.text(codes, "a test"))
    assert jitter.trimmed_codes("sf", path) == (0, 2, 71)


def test_failed_or_missed_search_fails(tmp_path):
    with pytest.raises(CodesError, match="raised fail"):
        trimmed_codes.table(run_folder(tmp_path / "a", {"sf": [("engine_fail = 0", "engine_fail = 1")]}))
    with pytest.raises(CodesError, match="% off 10 ms"):
        trimmed_codes.table(run_folder(tmp_path / "b", {"tt": [("period_error_pct = 0.2983", "period_error_pct = 4.2")]}))


def test_garbled_or_missing_log_fails(tmp_path):
    with pytest.raises(CodesError, match="not a number"):
        trimmed_codes.table(run_folder(tmp_path / "a", {"ff_hot": [("fc_code = 71", "fc_code = x71")]}))
    with pytest.raises(CodesError, match="not a 7-bit code"):
        trimmed_codes.table(run_folder(tmp_path / "b", {"ff_hot": [("fc_code = 71", "fc_code = 128")]}))
    with pytest.raises(CodesError, match="printed no rng_code"):
        trimmed_codes.table(run_folder(tmp_path / "c", {"tt": [("rng_code = 2\n", "")]}))
    folder = run_folder(tmp_path / "d")
    shutil.rmtree(folder / "spec" / "trim" / "ss_cold_temp_27_vdd_1.8")
    with pytest.raises(CodesError, match="0 trim logs for corner ss_cold"):
        trimmed_codes.table(folder)
    with pytest.raises(CodesError, match="missing"):
        trimmed_codes.table(tmp_path / "none")
