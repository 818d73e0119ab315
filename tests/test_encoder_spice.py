"""Tests of scripts/encoder_spice.py on small hand-written netlists."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "encoder_spice.py"
CASES = ROOT / "tests" / "cases" / "encoder_spice"


def run(json_path, out_path, top="small"):
    return subprocess.run(
        [sys.executable, str(SCRIPT), "--json", str(json_path), "--out", str(out_path),
         "--kit", str(CASES / "kit.spice"), "--top", top],
        capture_output=True, text=True, check=False)


def test_small_case_matches_known_answer(tmp_path):
    out = tmp_path / "small.sp"
    result = run(CASES / "small.json", out)

    assert result.returncode == 0, result.stderr
    assert out.read_text() == (CASES / "small.sp").read_text()


def test_missing_input_fails_clearly(tmp_path):
    out = tmp_path / "missing.sp"
    result = run(tmp_path / "nowhere.json", out)

    assert result.returncode != 0
    assert "netlist JSON not found" in result.stderr
    assert not out.exists()


def test_garbled_input_fails_clearly(tmp_path):
    result = run(CASES / "garbled.json", tmp_path / "garbled.sp")

    assert result.returncode != 0
    assert "is not valid JSON" in result.stderr
    assert "Traceback" not in result.stderr


def test_unknown_cell_fails_clearly(tmp_path):
    result = run(CASES / "unknown_cell.json", tmp_path / "unknown.sp")

    assert result.returncode != 0
    assert "sky130_fd_sc_hd__inv_9" in result.stderr
    assert "not in the cell library" in result.stderr


def test_unconnected_pin_fails_clearly(tmp_path):
    result = run(CASES / "unconnected.json", tmp_path / "unconnected.sp")

    assert result.returncode != 0
    assert "pin B of sky130_fd_sc_hd__nand2_1" in result.stderr
    assert "unconnected" in result.stderr


def test_missing_module_fails_clearly(tmp_path):
    result = run(CASES / "small.json", tmp_path / "other.sp", top="encoder")

    assert result.returncode != 0
    assert "no module 'encoder'" in result.stderr
