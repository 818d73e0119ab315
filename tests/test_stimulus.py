import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import ramp  # noqa: E402
import stimulus  # noqa: E402


def test_staircase_moves_before_the_period():
    points = stimulus.staircase([0.0, 0.4, 0.4, -0.2], 200e-9, 50e-9, 2e-9)
    expected = [(0.0, 0.0), (150e-9, 0.0), (152e-9, 0.4), (550e-9, 0.4), (552e-9, -0.2)]
    assert len(points) == len(expected)
    for (time, value), (want_time, want_value) in zip(points, expected):
        assert time == pytest.approx(want_time, abs=1e-15)
        assert value == pytest.approx(want_value)


def test_selects_follow_the_code():
    settings = {"period": "200n", "vcm": "0.85"}
    lines = stimulus.generate(settings, {"vin": [0.0, 0.0], "codes": [3, 4]})
    select4 = next(line for line in lines if line.startswith("vsel4"))
    select3 = next(line for line in lines if line.startswith("vsel3"))
    # bit 4 rises 20 ns into the second period, bit 3 stays high
    assert select4 == "vsel4 seld4 0 pwl(0.000n 0 220.000n 0 220.200n 1)"
    assert select3 == "vsel3 seld3 0 pwl(0.000n 1 200.000n 1)"


def test_deck_without_inputs_is_rejected():
    with pytest.raises(stimulus.StimulusError):
        stimulus.parse(["* stimulus period=200n vcm=0.85"])
    with pytest.raises(stimulus.StimulusError):
        stimulus.parse(["* stimulus period=200n vcm=0.85", "* stimulus vin = 0.1 x"])
    with pytest.raises(stimulus.StimulusError):
        stimulus.parse(["* stimulus period=200n vcm=0.85", "* stimulus vin = 0.1", "* stimulus codes = 3 3"])


def test_committed_decks_are_fresh():
    decks = [ROOT / "benches" / name for name in ("settle.sp", "gain.sp", "conversion.sp")]
    assert stimulus.main(["--check"] + [str(deck) for deck in decks]) == 0


def test_ramp_levels_span_the_range_symmetrically():
    assert ramp.level(0) == pytest.approx(-0.7875)
    assert ramp.level(63) == pytest.approx(0.7875)
    assert ramp.level(31) == pytest.approx(-ramp.level(32))
    points = ramp.ramp_points(16, 16)
    assert points[1][1] == pytest.approx(ramp.level(16))
    assert points[2][1] == pytest.approx(ramp.level(32))


def test_flatten_fails_on_a_missing_include():
    with pytest.raises(ramp.MeasureError, match="missing"):
        ramp.flatten(".include $ROOT/spice/no_such_block.sp\n")
