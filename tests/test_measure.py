import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402


def exponential(tau, step, start=100e-9, stop=400e-9, points=30001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, 0.0, -step * np.exp(-(time - start) / tau))
    return time, value


def test_settle_time_of_exponential():
    tau = 5e-9
    time, value = exponential(tau, 1.3)
    expected = tau * math.log(1.3 / 1.6e-3)
    assert measure.settle_time(time, value, 100e-9, 1.6e-3, final=0.0) == pytest.approx(expected, rel=0.01)
    # twice the time constant must read twice the time
    time, value = exponential(2 * tau, 1.3)
    assert measure.settle_time(time, value, 100e-9, 1.6e-3, final=0.0) == pytest.approx(2 * expected, rel=0.01)


def test_settle_time_sees_late_ringing_and_sign():
    time = np.linspace(0, 300e-9, 3001)
    value = np.where(time < 150e-9, 0.0, 0.0)
    value[(time > 149e-9) & (time < 150e-9)] = -5e-3
    assert measure.settle_time(time, value, 100e-9, 1.6e-3, final=0.0) == pytest.approx(50e-9, abs=0.2e-9)


def test_settle_time_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0, 1e-9], [0.0], 0.0, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time([0, 1e-9, 2e-9], [0.0, float("nan"), 0.0], 0.0, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settle_time([], [], 0.0, 1e-3)
    time, value = exponential(5e-9, 1.3, stop=110e-9)
    with pytest.raises(measure.MeasureError, match="never enters"):
        measure.settle_time(time, value, 100e-9, 1.6e-3, final=0.0)


def single_pole_loop(dc_gain, pole, second_pole, frequency):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * pole)) * (1 + s / (2 * np.pi * second_pole)))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(3, 10, 2001)
    unity = 100e6
    # dominant pole at unity/1000, second pole at the crossing: margin near 45 + a little
    gain = single_pole_loop(1000.0, unity / 1000.0, unity, frequency)
    margin, crossing = measure.phase_margin(frequency, gain)
    # exact: |T| = 1 where f^2 (1 + f^2/fu^2) ~ fu^2 -> f = 0.786 fu, margin = 180 - 90 - atan(0.786) = 51.8
    assert crossing == pytest.approx(0.786 * unity, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.3)
    # second pole ten times out: about 84 degrees
    gain = single_pole_loop(1000.0, unity / 1000.0, 10 * unity, frequency)
    margin, _ = measure.phase_margin(frequency, gain)
    assert margin == pytest.approx(84.3, abs=0.5)


def test_phase_margin_rejects_positive_feedback_sign_and_bad_sweeps():
    frequency = np.logspace(3, 10, 501)
    gain = single_pole_loop(1000.0, 1e5, 1e9, frequency)
    with pytest.raises(measure.MeasureError, match="swapped sign"):
        measure.phase_margin(frequency, -gain)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 0.5 * np.ones_like(gain))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency[:-1], gain)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 1000.0 * np.ones_like(gain))


def test_tian_combination_recovers_loop_gain():
    # an ideal break point (zero driver impedance, infinite load impedance): Ti is infinite, T = Tv
    tv = np.array([100.0 + 0j, 2.0 - 3.0j])
    assert np.allclose(measure.loop_gain(tv, 1e12 * np.ones(2)), tv, rtol=1e-6)
    # and the combination is symmetric in its two measurements
    ti = np.array([40.0 + 1j, 5.0 + 0.5j])
    assert np.allclose(measure.loop_gain(tv, ti), measure.loop_gain(ti, tv))


def test_input_noise_known_answer():
    # only the sampling term: sqrt(2kT/C), 1 pF at 27 C gives 91 uV; the op-amp term divides by 16
    assert measure.input_noise_uvrms(0.0, 27.0, 1e-12) == pytest.approx(91.0, abs=0.3)
    assert measure.input_noise_uvrms((4 * 150e-6) ** 2, 27.0, 1e12) == pytest.approx(150.0, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.input_noise_uvrms(-1.0, 27.0, 1e-12)


def test_ideal_code_and_code_errors():
    vref = 0.8
    assert measure.ideal_code(0.0, vref) == 3
    assert measure.ideal_code(0.75, vref) == 6
    assert measure.ideal_code(-0.75, vref) == 0
    assert measure.ideal_code(0.31, vref) == 5
    # one code off within 60 mV of the threshold is no error; beyond it is; two codes off always is
    assert measure.code_error(0.31, vref, 4) is False
    assert measure.code_error(0.29, vref, 5) is False
    assert measure.code_error(0.39, vref, 4) is True
    assert measure.code_error(0.2, vref, 6) is True
    assert measure.code_error(-0.31, vref, 2) is False
    assert measure.code_error(-0.20, vref, 1) is True


def test_residue_error_sign_and_size():
    # D = +1 at 0.2 V: 0.8 - 0.8 = 0
    assert measure.residue_error(0.2, 0.8, 4, 0.0) == pytest.approx(0.0)
    assert measure.residue_error(0.2, 0.8, 4, 0.005) == pytest.approx(0.005)
    assert measure.residue_error(-0.2, 0.8, 2, 0.0) == pytest.approx(0.0)
    # the wrong sign of D would read 1.6 V off
    assert abs(measure.residue_error(0.2, 0.8, 2, 0.0)) == pytest.approx(1.6)


def test_conversion_figures_pick_worst_in_both_orders():
    good = (0.2, 0.8, 4, 0.001)
    bad = (0.2, 0.8, 4, -0.004)
    assert measure.conversion_figures([good, bad])[1] == pytest.approx(4.0)
    assert measure.conversion_figures([bad, good])[1] == pytest.approx(4.0)
    assert measure.conversion_figures([good, (0.2, 0.8, 6, 0.0)])[0] == 1
    with pytest.raises(measure.MeasureError):
        measure.conversion_figures([])
    with pytest.raises(measure.MeasureError):
        measure.conversion_figures([(0.2, 0.8, 7, 0.0)])


def test_chord_and_step_errors():
    assert measure.chord_error_pct(-0.2, -0.8, 0.2, 0.8) == pytest.approx(0.0)
    assert measure.chord_error_pct(-0.2, -0.8 * 0.996, 0.2, 0.8 * 0.996) == pytest.approx(0.4)
    assert measure.step_error_pct(0.4, -0.4, 0.8) == pytest.approx(0.0)
    # a 127 fF segment against 125 fF: the step grows by 1.6 percent
    assert measure.step_error_pct(0.4064, -0.4064, 0.8) == pytest.approx(1.6)
    with pytest.raises(measure.MeasureError):
        measure.chord_error_pct(0.1, 0.0, 0.1, 0.4)


def test_first_lasting_picks_the_start_of_the_last_good_run():
    times = [1.0, 2.0, 3.0, 4.0, 5.0]
    assert measure.first_lasting(times, [False, True, False, True, True]) == 4.0
    assert measure.first_lasting(times, [True, True, True, True, True]) == 1.0
    with pytest.raises(measure.MeasureError, match="did not start"):
        measure.first_lasting(times, [True, True, True, True, False])
    with pytest.raises(measure.MeasureError):
        measure.first_lasting(times, [True])


def sampled_tone(periods=2, points=4000, third=0.0, delay=0.0, frequency=1e6):
    time = np.arange(points) * periods / frequency / points
    value = np.sin(2 * np.pi * frequency * (time - delay)) + third * np.sin(3 * 2 * np.pi * frequency * (time - delay))
    return time, value


def test_harmonic_rejection_known_answer():
    time, value = sampled_tone(third=1e-3)
    assert measure.harmonic_rejection_db(time, value, 1e6) == pytest.approx(60.0, abs=0.01)
    time, value = sampled_tone(third=2e-3)
    assert measure.harmonic_rejection_db(time, value, 1e6) == pytest.approx(53.98, abs=0.01)


def test_tone_lag_sign_and_size():
    time, source = sampled_tone()
    _, late = sampled_tone(delay=0.3e-9)
    _, early = sampled_tone(delay=-0.3e-9)
    assert measure.tone_lag(time, source, late, 1e6) == pytest.approx(0.3e-9, rel=1e-3)
    assert measure.tone_lag(time, source, early, 1e6) == pytest.approx(-0.3e-9, rel=1e-3)
    _, twice = sampled_tone(delay=0.6e-9)
    assert measure.tone_lag(time, source, twice, 1e6) == pytest.approx(0.6e-9, rel=1e-3)


def test_tone_rejects_partial_periods_and_uneven_steps():
    time, value = sampled_tone(periods=1.5)
    with pytest.raises(measure.MeasureError, match="whole number"):
        measure.harmonic_rejection_db(time, value, 1e6)
    time, value = sampled_tone()
    time = time.copy()
    time[10] += 1e-11
    with pytest.raises(measure.MeasureError, match="evenly"):
        measure.harmonic_rejection_db(time, value, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_rejection_db(time[:5], value[:5], 1e6)
