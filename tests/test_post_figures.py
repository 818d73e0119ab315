import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            values[name.strip()] = float(value)
    return values


# loop

OPERATING_POINT = "outp 0.851 outn 0.851 sump 0.401 sumn 0.401 vcm 0.85 vcmi 0.40 flipdrive 1.47 cmc 0.74\n"


def write_loop(folder, gain, frequency, operating_point=OPERATING_POINT):
    (folder / "post.txt").write_text(operating_point)
    # an ideal break: Tv is the loop gain and Ti is very large
    for mode in ("dm", "cm"):
        tv = gain if mode == "dm" else gain / 2
        ti = 1e12 * np.ones_like(gain)
        for name, trace in (("v", tv), ("i", ti)):
            rows = np.column_stack([frequency, trace.real, trace.imag])
            np.savetxt(folder / f"loop_{mode}_{name}.txt", rows)


def two_pole(frequency, dc_gain, first, second):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_loop_margins_of_a_known_loop(tmp_path, capsys):
    frequency = np.logspace(2, 10, 1601)
    write_loop(tmp_path, two_pole(frequency, 1000.0, 1e5, 1e8), frequency)
    post.loop(tmp_path)
    out = figures(capsys.readouterr().out)
    # second pole at the crossing gives 51.8 degrees; the common mode (half the gain) crosses lower
    assert out["phase_margin_deg"] == pytest.approx(51.8, abs=0.5)
    assert out["loop_unity_mhz"] == pytest.approx(78.6, rel=0.02)
    assert out["cm_phase_margin_deg"] > out["phase_margin_deg"] + 10
    assert out["loop_gain_lowest_db"] == pytest.approx(60.0, abs=0.1)


def test_loop_refuses_an_operating_point_off_its_levels(tmp_path):
    frequency = np.logspace(2, 10, 801)
    write_loop(tmp_path, two_pole(frequency, 1000.0, 1e5, 1e8), frequency, OPERATING_POINT.replace("outp 0.851", "outp 0.09"))
    with pytest.raises(MeasureError, match="20 mV"):
        post.loop(tmp_path)


def test_loop_refuses_undriven_flip_around_gates(tmp_path):
    frequency = np.logspace(2, 10, 801)
    write_loop(tmp_path, two_pole(frequency, 1000.0, 1e5, 1e8), frequency, OPERATING_POINT.replace("flipdrive 1.47", "flipdrive 0.05"))
    with pytest.raises(MeasureError, match="flip-around"):
        post.loop(tmp_path)
    write_loop(tmp_path, two_pole(frequency, 1000.0, 1e5, 1e8), frequency, OPERATING_POINT.replace("flipdrive 1.47 ", ""))
    with pytest.raises(MeasureError, match="flip-around"):
        post.loop(tmp_path)


def test_loop_refuses_swapped_sign_and_mismatched_sweeps(tmp_path):
    frequency = np.logspace(2, 10, 801)
    write_loop(tmp_path, -two_pole(frequency, 1000.0, 1e5, 1e8), frequency)
    with pytest.raises(MeasureError, match="swapped sign"):
        post.loop(tmp_path)
    write_loop(tmp_path, two_pole(frequency, 1000.0, 1e5, 1e8), frequency)
    rows = np.loadtxt(tmp_path / "loop_dm_i.txt")
    np.savetxt(tmp_path / "loop_dm_i.txt", rows[:-5])
    with pytest.raises(MeasureError, match="not swept alike"):
        post.loop(tmp_path)


# noise

def write_noise(folder, opamp_output_rms, cs_total=1e-12):
    text = OPERATING_POINT.replace(" cmc 0.74", "").strip() + f" cs_total {cs_total}\n"
    text += f"onoise_3g {opamp_output_rms}\nonoise_10g {opamp_output_rms}\nonoise_30g {opamp_output_rms * 1.02}\n"
    (folder / "post.txt").write_text(text)


def test_noise_known_answer(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    # 600 uV at the output is 150 uV at the input; 1 pF at 27 C adds 91 uV
    write_noise(tmp_path, 600e-6)
    post.noise(tmp_path)
    out = figures(capsys.readouterr().out)
    assert out["input_noise_uvrms"] == pytest.approx(math.hypot(150.0, 91.0), rel=0.005)
    assert out["opamp_noise_uvrms"] == pytest.approx(150.0, rel=0.001)
    assert out["cs_total_pf"] == pytest.approx(1.0)
    assert out["noise_fstop_change_pct"] == pytest.approx(100 * (math.hypot(153.0, 91.0) / math.hypot(150.0, 91.0) - 1), rel=0.01)
    # half the capacitance doubles the sampling power
    write_noise(tmp_path, 0.0, cs_total=0.5e-12)
    post.noise(tmp_path)
    assert figures(capsys.readouterr().out)["input_noise_uvrms"] == pytest.approx(91.0 * math.sqrt(2), rel=0.005)


def test_noise_needs_its_temperature_and_capacitance(tmp_path, monkeypatch):
    write_noise(tmp_path, 600e-6)
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_TEMP"):
        post.noise(tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    write_noise(tmp_path, 600e-6, cs_total=0.0)
    with pytest.raises(MeasureError):
        post.noise(tmp_path)


# conversion

def conversion_line(kind, index, vin, code, residue, vref=0.8, vdd=1.8, live=None, compare=None):
    bits = [vdd if code >> bit & 1 else 0.0 for bit in range(3)]
    live = residue if live is None else live
    compare = vin if compare is None else compare
    return f"{kind} {index} {vin} {vref} {bits[0]} {bits[1]} {bits[2]} {residue} {live} {compare}"


def ideal_residue(vin, code, vref=0.8):
    return 4 * vin - (code - 3) * vref


def test_conversion_figures_from_records(tmp_path, capsys):
    lines = [
        conversion_line("static", 2, 0.05, 3, ideal_residue(0.05, 3) + 0.002),
        conversion_line("static", 3, -0.45, 1, ideal_residue(-0.45, 1) - 0.005, live=ideal_residue(-0.45, 1) - 0.0053),
        conversion_line("static", 4, 0.35, 6, ideal_residue(0.35, 6)),
        conversion_line("tone", 5, 0.6, 6, ideal_residue(0.6, 6), compare=0.612),
        conversion_line("tone", 6, -0.7, 0, ideal_residue(-0.7, 0), compare=-0.695),
    ]
    (tmp_path / "conversions.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "post.txt").write_text("power_mw 1.5\n")
    post.conversion(tmp_path, 1.8)
    out = figures(capsys.readouterr().out)
    # 0.35 V decided as D = +3 is one code high and 50 mV past its threshold: an error
    assert out["code_errors"] == 1
    # the residue is judged against the stage's own code, so the wrong code alone adds nothing
    assert out["residue_error_mv"] == pytest.approx(5.0, abs=0.001)
    assert out["held_live_mv"] == pytest.approx(0.3, abs=0.01)
    assert out["tone_code_errors"] == 0
    assert out["tone_residue_peak_v"] == pytest.approx(abs(ideal_residue(-0.7, 0)), abs=1e-4)
    assert out["aperture_error_mv"] == pytest.approx(12.0, abs=0.01)
    assert out["power_mw"] == pytest.approx(1.5)


def test_conversion_residue_error_worst_in_both_orders(tmp_path, capsys):
    small = conversion_line("static", 2, 0.05, 3, ideal_residue(0.05, 3) + 0.002)
    large = conversion_line("static", 3, -0.45, 1, ideal_residue(-0.45, 1) - 0.005)
    for order in ((small, large), (large, small)):
        (tmp_path / "conversions.txt").write_text("\n".join(order) + "\n")
        (tmp_path / "post.txt").write_text("power_mw 1.5\n")
        post.conversion(tmp_path, 1.8)
        out = figures(capsys.readouterr().out)
        assert out["residue_error_mv"] == pytest.approx(5.0, abs=0.001)
        assert out["code_errors"] == 0


def test_conversion_rejects_garbled_records(tmp_path):
    good = conversion_line("static", 2, 0.05, 3, ideal_residue(0.05, 3))
    (tmp_path / "post.txt").write_text("power_mw 1.5\n")
    (tmp_path / "conversions.txt").write_text(good + "\n" + good.rsplit(" ", 1)[0] + "\n")
    with pytest.raises(MeasureError, match="unparsed"):
        post.conversion(tmp_path, 1.8)
    # a code bit halfway between the rails
    (tmp_path / "conversions.txt").write_text(good.replace(" 1.8 ", " 0.9 ", 1) + "\n")
    with pytest.raises(MeasureError, match="neither"):
        post.conversion(tmp_path, 1.8)
    (tmp_path / "conversions.txt").write_text(good.replace("static", "warm") + "\n")
    with pytest.raises(MeasureError, match="unknown kind"):
        post.conversion(tmp_path, 1.8)


# start-up

def write_startup(folder, ready_time):
    lines = []
    for index in range(70):
        time = index * 200e-9 + 193.6e-9
        vin = 0.3
        good = time >= ready_time
        residue = ideal_residue(vin, 4) + (0.0 if good else 0.05)
        lines.append(f"core {time} {vin} 0.8 {0.85 if good else 0.6} {residue}")
    (folder / "startup_core.txt").write_text("\n".join(lines) + "\n")
    (folder / "post.txt").write_text("core_ramp_end 2e-6 core_end 14e-6\n")


def test_startup_is_the_first_lasting_good_conversion_after_the_ramp(tmp_path, capsys):
    write_startup(tmp_path, ready_time=3.0e-6)
    post.startup(tmp_path)
    out = figures(capsys.readouterr().out)
    # the first good conversion after 3 us ends at 3.1936 us, 1.1936 us after the 2 us ramp
    assert out["startup_us"] == pytest.approx(1.1936, abs=0.002)
    assert out["startup_reached"] == 1
    write_startup(tmp_path, ready_time=5.0e-6)
    post.startup(tmp_path)
    out = figures(capsys.readouterr().out)
    assert out["startup_us"] == pytest.approx(3.1936, abs=0.002)


def test_startup_that_never_happens_is_not_a_pass(tmp_path, capsys):
    write_startup(tmp_path, ready_time=1.0)
    post.startup(tmp_path)
    out = figures(capsys.readouterr().out)
    assert out["startup_reached"] == 0
    # the simulated time after the ramp stands as a lower bound, far above the 10 us limit
    assert out["startup_us"] >= 12.0


BIAS_LEVELS = {"vbp": 1.0, "vbn": 0.6, "vcp": 0.5, "vboostp": 1.2, "vboostn": 0.7, "vref_cm": 0.65}


def write_bias_startup(folder, settle, reaches=True, copy_current=-150e-6, cycles=None):
    """Each line sits at half its level until `settle` after the 1 ms ramp (a dict, line by line).

    `cycles` gives a line a 160 ns sine of the given amplitude up to the given time.
    """
    (folder / "post.txt").write_text(f"ramp_end 1e-3 end 1.2e-3 copy_supply_current {copy_current}\n")
    time = np.linspace(0, 1.2e-3, 120001)
    columns = []
    for line, value in BIAS_LEVELS.items():
        final = value if reaches else 0.5 * value
        trace = np.where(time < 1e-3 + settle.get(line, 0.0), 0.5 * value, final)
        amplitude, until = (cycles or {}).get(line, (0.0, 0.0))
        trace = trace + np.where(time < until, amplitude * np.sin(2 * np.pi * time / 160e-9), 0.0)
        columns += [time, trace, time, np.full_like(time, value)]
    np.savetxt(folder / "bias_startup.txt", np.column_stack(columns))


def test_bias_startup_takes_the_slowest_line_in_both_orders(tmp_path, capsys):
    for slow, fast in (("vbp", "vref_cm"), ("vref_cm", "vbp")):
        write_bias_startup(tmp_path, {slow: 4e-6, fast: 1e-6})
        post.bias_startup(tmp_path)
        out = figures(capsys.readouterr().out)
        # a step on a 10 ns grid reads up to one grid point late
        assert out["startup_us"] == pytest.approx(4.0, abs=0.015)
        assert out["startup_reached"] == 1


def test_bias_that_never_starts_is_not_a_pass(tmp_path, capsys):
    write_bias_startup(tmp_path, {}, reaches=False)
    post.bias_startup(tmp_path)
    out = figures(capsys.readouterr().out)
    assert out["startup_reached"] == 0
    # the simulated time after the ramp stands as a lower bound, far above the 10 us limit
    assert out["startup_us"] == pytest.approx(200.0)


def test_bias_startup_refuses_a_copy_that_did_not_start(tmp_path):
    # a copy that draws 2 uA is still in its zero-current state; a delivered current reads negative
    write_bias_startup(tmp_path, {}, copy_current=-2e-6)
    with pytest.raises(MeasureError, match="no reference"):
        post.bias_startup(tmp_path)
    # the sign matters: +150 uA would be current into the supply
    write_bias_startup(tmp_path, {}, copy_current=150e-6)
    with pytest.raises(MeasureError, match="no reference"):
        post.bias_startup(tmp_path)


def test_bias_line_swing_takes_the_largest_peak_to_peak_in_both_orders(tmp_path, capsys):
    for large, small in (("vref_cm", "vcp"), ("vcp", "vref_cm")):
        write_bias_startup(tmp_path, {}, cycles={large: (5e-3, 2e-3), small: (2e-3, 2e-3)})
        post.bias_startup(tmp_path)
        out = figures(capsys.readouterr().out)
        # a 5 mV sine swings 10 mV peak to peak
        assert out["line_swing_mv"] == pytest.approx(10.0, rel=1e-3)


def test_bias_line_swing_counts_only_the_second_half_of_the_hold(tmp_path, capsys):
    # a cycle that dies out 0.05 ms after the ramp leaves the held window still
    write_bias_startup(tmp_path, {}, cycles={"vbn": (5e-3, 1.05e-3)})
    post.bias_startup(tmp_path)
    out = figures(capsys.readouterr().out)
    assert out["line_swing_mv"] == pytest.approx(0.0, abs=1e-9)
    # one that lasts to 1.15 ms is seen from 1.1 ms on
    write_bias_startup(tmp_path, {}, cycles={"vbn": (5e-3, 1.15e-3)})
    post.bias_startup(tmp_path)
    out = figures(capsys.readouterr().out)
    assert out["line_swing_mv"] == pytest.approx(10.0, rel=1e-3)
    # a 7 mV cycle on the 0.6 V line up to the end never stays within 1%
    write_bias_startup(tmp_path, {}, cycles={"vbn": (7e-3, 1.3e-3)})
    post.bias_startup(tmp_path)
    out = figures(capsys.readouterr().out)
    assert out["startup_us"] > 190.0


def test_bias_startup_refuses_a_trace_that_ends_before_the_hold(tmp_path):
    write_bias_startup(tmp_path, {})
    (tmp_path / "post.txt").write_text("ramp_end 1e-3 end 2.6e-3 copy_supply_current -150e-6\n")
    with pytest.raises(MeasureError, match="fewer than three points"):
        post.bias_startup(tmp_path)


def test_bias_startup_refuses_a_missing_or_garbled_trace(tmp_path):
    write_bias_startup(tmp_path, {})
    (tmp_path / "bias_startup.txt").write_text("0 1.0 0 1.0\n")
    with pytest.raises(MeasureError, match="columns"):
        post.bias_startup(tmp_path)
    (tmp_path / "bias_startup.txt").unlink()
    with pytest.raises(MeasureError, match="not written"):
        post.bias_startup(tmp_path)


# sampler top plates

def test_top_plate_error_takes_the_worse_side_in_both_orders(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(post, "read_table", lambda path, columns: (_ for _ in ()).throw(MeasureError("no trace in this test")))
    for sump, sumn in ((0.40005, 0.39990), (0.39990, 0.40005)):
        (tmp_path / "post.txt").write_text(f"sump {sump} sumn {sumn} vcmi 0.4\n")
        with pytest.raises(MeasureError, match="no trace"):
            post.sampler(tmp_path)
        assert figures(capsys.readouterr().out)["top_plate_error_mv"] == pytest.approx(0.1, abs=1e-4)
    (tmp_path / "post.txt").write_text("sump 0.4 vcmi 0.4\n")
    with pytest.raises(KeyError):
        post.sampler(tmp_path)


# paired runs of the ramp and reference benches

def test_tolerance_shift_known_answer_both_orders():
    normal = [(0.1, 0.8, 3, 0.4000), (0.3, 0.8, 5, -0.4000)]
    tight = [(0.1, 0.8, 3, 0.40005), (0.3, 0.8, 5, -0.40012)]
    assert measure.tolerance_shift(normal, tight) == pytest.approx(0.12e-3, rel=1e-6)
    assert measure.tolerance_shift(tight, normal) == pytest.approx(0.12e-3, rel=1e-6)
    assert measure.tolerance_shift(normal[::-1], tight[::-1]) == pytest.approx(0.12e-3, rel=1e-6)


def test_reference_shift_known_answer_and_sign():
    # the stiff run's residue 0.5 mV higher at D = -3 and 0.2 mV lower at D = +3
    ten = [(-0.75, 0.800, 0, ideal_residue(-0.75, 0, 0.800)), (0.75, 0.800, 6, ideal_residue(0.75, 6, 0.800))]
    stiff = [(-0.75, 0.801, 0, ideal_residue(-0.75, 0, 0.801) + 0.5e-3), (0.75, 0.801, 6, ideal_residue(0.75, 6, 0.801) - 0.2e-3)]
    assert measure.reference_shift(ten, stiff) == pytest.approx(0.5e-3, rel=1e-6)
    assert measure.reference_shift(stiff[::-1], ten[::-1]) == pytest.approx(0.5e-3, rel=1e-6)


def test_paired_runs_must_pair_up():
    run = [(0.1, 0.8, 3, 0.4), (0.3, 0.8, 5, -0.4)]
    with pytest.raises(MeasureError):
        measure.tolerance_shift(run, run[:1])
    with pytest.raises(MeasureError):
        measure.tolerance_shift([], [])
    with pytest.raises(MeasureError, match="do not pair"):
        measure.reference_shift(run, run[::-1])


# kit paths come from the environment only

def test_missing_pdk_root_stops_the_benches_and_the_characterisation(monkeypatch, tmp_path):
    import ramp

    sys.path.insert(0, str(ROOT / "model"))
    import characterise

    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(MeasureError, match="PDK_ROOT"):
        ramp.environment()
    with pytest.raises(characterise.CharacteriseError, match="PDK_ROOT"):
        characterise.run_deck(ROOT / "model" / "characterise.sp", "tt", 27, tmp_path)
