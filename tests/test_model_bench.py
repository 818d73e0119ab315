import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

COUNT = 1024
CYCLES = 205


def tone(amplitude=0.7, cycles=CYCLES):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(COUNT) / COUNT)


# spectrum

def test_sndr_of_a_tone_in_known_noise():
    noise = np.random.default_rng(3).normal(0.0, 0.7 / math.sqrt(2) / 1000, COUNT)
    sndr, _, _ = measure.coherent_spectrum(tone() + noise, CYCLES)
    # 60 dB within the spread of one 1024-point record
    assert sndr == pytest.approx(60.0, abs=0.6)
    sndr, _, _ = measure.coherent_spectrum(tone() + 2 * noise, CYCLES)
    assert sndr == pytest.approx(54.0, abs=0.6)


def test_harmonic_sets_thd_and_sfdr():
    third = 0.7e-3 * np.sin(2 * np.pi * 3 * CYCLES * np.arange(COUNT) / COUNT)
    sndr, sfdr, thd = measure.coherent_spectrum(tone() + third, CYCLES)
    assert (sndr, sfdr, thd) == pytest.approx((60.0, 60.0, -60.0), abs=0.01)
    # a spur that is no harmonic counts in SNDR and SFDR but not in THD
    spur = 0.7e-2 * np.sin(2 * np.pi * 101 * np.arange(COUNT) / COUNT)
    sndr, sfdr, thd = measure.coherent_spectrum(tone() + spur, CYCLES)
    assert (sndr, sfdr) == pytest.approx((40.0, 40.0), abs=0.01)
    assert thd < -200


def test_harmonics_fold_into_the_first_zone():
    # 3 x 205 = 615 lies above 512 and folds to bin 409
    folded = 0.7e-3 * np.sin(2 * np.pi * 409 * np.arange(COUNT) / COUNT)
    _, _, thd = measure.coherent_spectrum(tone() + folded, CYCLES)
    assert thd == pytest.approx(-60.0, abs=0.01)


@pytest.mark.parametrize("cycles", [204, 0, 600, 205.5])
def test_incoherent_or_out_of_range_record_fails(cycles):
    with pytest.raises(MeasureError, match="coherent"):
        measure.coherent_spectrum(tone(), cycles)


def test_garbled_record_fails():
    values = tone()
    values[10] = np.nan
    with pytest.raises(MeasureError):
        measure.coherent_spectrum(values, CYCLES)
    with pytest.raises(MeasureError, match="fewer"):
        measure.coherent_spectrum(tone()[:32], CYCLES)
    with pytest.raises(MeasureError, match="largest"):
        measure.coherent_spectrum(tone(amplitude=1e-3) + tone(amplitude=0.7, cycles=101), CYCLES)


# back end

def test_back_end_rebuilds_the_input():
    vref = 0.8
    vin = np.array([-0.75, -0.05, 0.05, 0.45, 0.75])
    codes = np.array([0, 3, 3, 5, 6])
    residues = 4 * vin - (codes - 3) * vref
    estimate = measure.back_end(codes, residues, vref)
    # half an 8-bit step of 6.25 mV at the residue is 0.78 mV at the input
    assert np.max(np.abs(estimate - vin)) <= 0.79e-3
    # a code off by one moves the estimate by vref / 4
    wrong = measure.back_end(codes + np.array([1, 0, 0, 0, 0]), residues, vref)
    assert wrong[0] - estimate[0] == pytest.approx(0.2)


def test_back_end_clips_at_its_full_scale():
    estimate = measure.back_end([3, 3], [5.0, -5.0], 0.8)
    assert estimate == pytest.approx([(0.8 - 0.003125) / 4, (-0.8 + 0.003125) / 4])


def test_back_end_refuses_bad_codes():
    with pytest.raises(MeasureError, match="outside"):
        measure.back_end([7], [0.0], 0.8)
    with pytest.raises(MeasureError, match="equal-length"):
        measure.back_end([3, 3], [0.0], 0.8)


# model bench helpers

def test_agreement_takes_the_largest_difference_in_both_orders():
    transistors = [(-0.75, 0.8, 0, -0.6000), (0.05, 0.8, 3, 0.2000)]
    first = [(-0.75, 0, -0.6010), (0.05, 3, 0.2025)]
    second = [(-0.75, 0, -0.6025), (0.05, 3, 0.2010)]
    assert model.agreement(transistors, first) == pytest.approx(2.5e-3)
    assert model.agreement(transistors, second) == pytest.approx(2.5e-3)


def test_agreement_counts_a_different_code_and_refuses_a_different_count():
    transistors = [(0.05, 0.8, 3, 0.2)]
    assert model.agreement(transistors, [(0.05, 4, -0.6)]) == pytest.approx(0.8)
    with pytest.raises(MeasureError, match="2 model conversions"):
        model.agreement(transistors, [(0.05, 3, 0.2)] * 2)


def test_printed_figures_are_read_once():
    assert model.printed("a = 1.5\nb = -2\n", ("a", "b")) == {"a": 1.5, "b": -2.0}
    with pytest.raises(MeasureError, match="no b"):
        model.printed("a = 1.5\n", ("a", "b"))
    with pytest.raises(MeasureError, match="twice"):
        model.printed("a = 1\na = 2\n", ("a",))
    with pytest.raises(MeasureError, match="not a number"):
        model.printed("a = x\n", ("a",))


def test_capacitors_from_the_ac_currents(tmp_path):
    lines = ["sump 1.1e-12", "sumn 1.1e-12", "cfp 2.5e-13", "cfn 2.6e-13"]
    lines += [f"c{k}{side} 1.25e-13" for k in range(1, 7) for side in "pn"]
    (tmp_path / "caps.txt").write_text("\n".join(lines) + "\n")
    cf, cs, cp = model.capacitors(tmp_path)
    assert cf == pytest.approx(2.55e-13)
    assert cs == pytest.approx([1.25e-13] * 6)
    assert cp == pytest.approx(1.1e-12 - 2.55e-13 - 7.5e-13)
    (tmp_path / "caps.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="no 'c6n'"):
        model.capacitors(tmp_path)


def test_slew_rate_is_the_steepest_slope_of_the_step(tmp_path):
    time = np.linspace(0, 600e-9, 6001)
    # 0.8 V in 4 ns from 502 ns: 200 V/us
    value = np.clip((time - 502e-9) / 4e-9, 0, 1) * 0.8
    np.savetxt(tmp_path / "settle.txt", np.column_stack([time, value]))
    assert model.slew_rate(tmp_path) == pytest.approx(2e8, rel=0.01)
    np.savetxt(tmp_path / "settle.txt", np.column_stack([time, -value]))
    assert model.slew_rate(tmp_path) == pytest.approx(2e8, rel=0.01)


def test_static_levels_hold_each_level_through_its_conversion():
    points = model.static_levels([0.1, 0.2])  # from ramp.py
    # two warm-up conversions at the first level, then one at each
    assert points[0] == (0.0, 0.1)
    assert points[-1][1] == 0.2
    assert points[-1][0] == pytest.approx(3 * 200e-9 - 48e-9)


# the stage model in Icarus

def model_residues(tmp_path, inputs, *arguments):
    path = tmp_path / "inputs.txt"
    path.write_text("".join(f"{vin} {vref}\n" for vin, vref in inputs))
    return model.run_model(tmp_path, "check", [*arguments, f"+inputs={path}"])


IDEAL = ("+gain=1e12", "+gbw=1e12", "+slew=1e15", "+cp=0")


def test_model_gives_the_ideal_residue(tmp_path):
    inputs = [(-0.75, 0.8), (-0.25, 0.8), (0.05, 0.8), (0.45, 0.79)]
    rows = model_residues(tmp_path, inputs, *IDEAL)
    for (vin, vref), (sampled, code, residue) in zip(inputs, rows):
        assert sampled == pytest.approx(vin)
        assert residue == pytest.approx(4 * vin - (code - 3) * vref, abs=1e-9)
    assert [code for _, code, _ in rows] == [0, 2, 3, 5]


def test_model_finite_gain_and_threshold_offset(tmp_path):
    # beta = 250 / (250 + 750 + 0) = 0.25, so a gain of 400 leaves 1 / (1 + 1/100)
    rows = model_residues(tmp_path, [(0.05, 0.8)], "+gain=400", "+gbw=1e12", "+slew=1e15", "+cp=0")
    assert rows[0][2] == pytest.approx(0.2 / 1.01, rel=1e-6)
    # a -60 mV offset on the fourth comparator (threshold +0.1 V) decides 0.05 V one code up
    rows = model_residues(tmp_path, [(0.05, 0.8)], *IDEAL, "+offset4=-0.06")
    assert rows[0][1] == 4
    assert rows[0][2] == pytest.approx(0.2 - 0.8, abs=1e-9)


def test_model_slews_then_settles(tmp_path):
    # 0.6 V at 10 V/us takes 60 ns of the 93 ns amplify phase; beta * gbw of 25 MHz gives tau = 6.4 ns
    arguments = ("+gain=1e12", "+gbw=1e8", "+slew=1e7", "+cp=0")
    rows = model_residues(tmp_path, [(-0.75, 0.8)], *arguments)
    tau = 1 / (2 * math.pi * 0.25 * 1e8)
    linear = 1e7 * tau
    slewing = (0.6 - linear) / 1e7
    expected = -(0.6 - linear * math.exp(-(93e-9 - slewing) / tau))
    assert rows[0][2] == pytest.approx(expected, abs=2e-5)
    assert abs(rows[0][2]) < 0.6
