import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_values_read_and_garbled_lines_fail(tmp_path):
    good = tmp_path / "post.txt"
    good.write_text("start 5e-07 band 0.0016\nfinal -0.8\n")
    assert post.read_values(good) == {"start": 5e-07, "band": 0.0016, "final": -0.8}
    odd = tmp_path / "odd.txt"
    odd.write_text("start 5e-07 band\n")
    with pytest.raises(MeasureError, match="unparsed"):
        post.read_values(odd)
    text = tmp_path / "text.txt"
    text.write_text("start soon\n")
    with pytest.raises(MeasureError, match="not a number"):
        post.read_values(text)
    with pytest.raises(MeasureError, match="not written"):
        post.read_values(tmp_path / "missing.txt")


def test_code_bits_must_be_logic_levels():
    record = {"code0": 1.8, "code1": 0.0, "code2": 1.8}
    assert post.code_from_bits(record, 1.8) == 5
    assert post.code_from_bits({"code0": 0.0, "code1": 1.8, "code2": 0.0}, 1.8) == 2
    with pytest.raises(MeasureError, match="neither"):
        post.code_from_bits({"code0": 0.9, "code1": 0.0, "code2": 0.0}, 1.8)


def write_gain(folder, rows):
    (folder / "gain.txt").write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")


def ideal_gain_rows(step_scale=1.0):
    rows = []
    for code in range(7):
        d = code - 3
        for kind, vin in (("low", 0.2 * d - 0.2), ("high", 0.2 * d + 0.2)):
            rows.append((kind, code, vin, 0.8, 4 * vin - d * 0.8))
    for code in range(1, 7):
        d = code - 3
        vin = 0.2 * d
        rows.append(("step", code, vin, 0.8, 4 * vin - d * 0.8 * step_scale))
    return rows


def test_gain_figure_takes_the_worse_of_chord_and_step(tmp_path, capsys):
    write_gain(tmp_path, ideal_gain_rows())
    post.gain(tmp_path)
    assert "gain_error_pct = 0.0000" in capsys.readouterr().out
    # a DAC step 1% large shows in the step error even with perfect chords
    write_gain(tmp_path, ideal_gain_rows(step_scale=1.0 + 0.01 / 3))
    post.gain(tmp_path)
    out = capsys.readouterr().out
    assert "chord_error_pct = 0.0000" in out
    assert "gain_error_pct = 0.0000" not in out


def test_gain_fails_on_a_missing_chord_end(tmp_path):
    rows = [row for row in ideal_gain_rows() if not (row[0] == "high" and row[1] == 2)]
    write_gain(tmp_path, rows)
    with pytest.raises(MeasureError):
        post.gain(tmp_path)
