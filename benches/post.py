#!/usr/bin/env python3
"""Figures from what a bench deck wrote into its run folder ($SIGNOFF_DIR)."""

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_values(path):
    values = {}
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) % 2:
            raise MeasureError(f"{path.name}:{number}: unparsed line {line!r}")
        for key, text in zip(fields[0::2], fields[1::2]):
            try:
                values[key] = float(text)
            except ValueError:
                raise MeasureError(f"{path.name}:{number}: not a number: {text!r}") from None
    return values


def read_table(path, columns):
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path.name}: {error}") from None
    if data.shape[1] != columns or data.shape[0] == 0:
        raise MeasureError(f"{path.name}: expected {columns} columns, got shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name}: values not finite")
    return data


def read_records(path, fields):
    records = []
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != len(fields):
            raise MeasureError(f"{path.name}:{number}: unparsed line {line!r}")
        try:
            record = {"kind": parts[0]}
            record.update({name: float(value) for name, value in zip(fields[1:], parts[1:])})
        except ValueError:
            raise MeasureError(f"{path.name}:{number}: not a number in {line!r}") from None
        records.append(record)
    if not records:
        raise MeasureError(f"{path.name}: no records")
    return records


def code_from_bits(record, vdd):
    bits = [record[f"code{bit}"] for bit in range(3)]
    for level in bits:
        if vdd * 0.1 < level < vdd * 0.9:
            raise MeasureError(f"code bit at {level:.3f} V is neither low nor high")
    return sum((1 << bit) for bit, level in enumerate(bits) if level > vdd / 2)


def settle(folder):
    values = read_values(folder / "post.txt")
    trace = read_table(folder / "settle.txt", 2)
    seconds = measure.settle_time(trace[:, 0], trace[:, 1], values["start"], values["band"], final=values["final"])
    print(f"settle_ns = {seconds * 1e9:.3f}")
    after = trace[:, 0] >= values["start"]
    print(f"settle_largest_error_v = {np.max(np.abs(trace[after, 1] - values['final'])):.4f}")
    budget_file = ROOT / "build" / "budget" / "budget.json"
    if budget_file.is_file():
        predicted = json.loads(budget_file.read_text())["predicted_settle_ns"]
        print(f"budget_settle_ns = {predicted:.3f}")


def gain(folder):
    records = read_records(folder / "gain.txt", ["kind", "code", "vin", "vref", "residue"])
    chords, steps = {}, {}
    for record in records:
        code = int(record["code"])
        if record["kind"] in ("low", "high"):
            chords.setdefault(code, {})[record["kind"]] = record
        elif record["kind"] == "step":
            steps[code] = record
        else:
            raise MeasureError(f"gain.txt: unknown kind {record['kind']}")
    chord_worst = 0.0
    for code, ends in sorted(chords.items()):
        if set(ends) != {"low", "high"}:
            raise MeasureError(f"gain.txt: code {code} lacks a chord end")
        error = measure.chord_error_pct(ends["low"]["vin"], ends["low"]["residue"], ends["high"]["vin"], ends["high"]["residue"])
        print(f"chord_error_pct_d{code - 3:+d} = {error:.4f}")
        chord_worst = max(chord_worst, error)

    # adjacent codes at one input: the top of code k against code k+1 at the same point
    step_worst = 0.0
    for code, upper in sorted(steps.items()):
        lower = chords.get(code - 1, {}).get("high")
        if lower is None or abs(lower["vin"] - upper["vin"]) > 1e-3:
            raise MeasureError(f"gain.txt: step for code {code} has no matching chord end")
        # the residues are referred to one input, so a small difference of the sampled inputs cancels
        error = measure.step_error_pct(
            lower["residue"] - 4.0 * lower["vin"], upper["residue"] - 4.0 * upper["vin"], 0.5 * (lower["vref"] + upper["vref"])
        )
        print(f"step_error_pct_d{code - 4:+d}_to_d{code - 3:+d} = {error:.4f}")
        step_worst = max(step_worst, error)
    if len(chords) != 7 or len(steps) != 6:
        raise MeasureError(f"gain.txt: {len(chords)} chords and {len(steps)} steps, expected 7 and 6")
    print(f"chord_error_pct = {chord_worst:.4f}")
    # a chord error of 1/(A beta) alone would mean this loop gain, for comparison with the loop bench
    print(f"implied_loop_gain_db = {-20 * np.log10(max(chord_worst, 1e-9) / 100):.2f}")
    print(f"step_error_pct = {step_worst:.4f}")
    print(f"gain_error_pct = {max(chord_worst, step_worst):.4f}")


def amplify_operating_point(values):
    limit = 0.020
    for name in ("outp", "outn", "sump", "sumn", "vcm", "vcmi"):
        if name not in values:
            raise MeasureError(f"post.txt lacks {name}")
    off_output = max(abs(values["outp"] - values["vcm"]), abs(values["outn"] - values["vcm"]))
    off_input = max(abs(values["sump"] - values["vcmi"]), abs(values["sumn"] - values["vcmi"]))
    print(f"output_cm_error_mv = {off_output * 1e3:.2f}")
    print(f"input_cm_error_mv = {off_input * 1e3:.2f}")
    if off_output > limit or off_input > limit:
        raise MeasureError("operating point: outputs or summing nodes more than 20 mV from their levels; no figure reported")
    # the bench holds each flip-around gate 0.82 vdd above its residue; half of that means the path is lost
    if "flipdrive" not in values or values["flipdrive"] < 0.7:
        raise MeasureError("operating point: the flip-around gates are not driven; no figure reported")


def loop(folder):
    values = read_values(folder / "post.txt")
    amplify_operating_point(values)
    for mode, name in (("dm", "phase_margin_deg"), ("cm", "cm_phase_margin_deg")):
        voltage = read_table(folder / f"loop_{mode}_v.txt", 3)
        current = read_table(folder / f"loop_{mode}_i.txt", 3)
        if voltage.shape != current.shape or not np.allclose(voltage[:, 0], current[:, 0]):
            raise MeasureError(f"loop {mode}: the two injections were not swept alike")
        frequency = voltage[:, 0]
        tv = voltage[:, 1] + 1j * voltage[:, 2]
        ti = current[:, 1] + 1j * current[:, 2]
        gain_trace = measure.loop_gain(tv, ti)
        margin, crossing = measure.phase_margin(frequency, gain_trace)
        prefix = "" if mode == "dm" else "cm_"
        print(f"{name} = {margin:.2f}")
        print(f"{prefix}loop_unity_mhz = {crossing / 1e6:.2f}")
        # the lowest point, where the bench's DC paths still shape the feedback, and 10 kHz, above them
        print(f"{prefix}loop_gain_lowest_db = {20 * np.log10(abs(gain_trace[0])):.2f}")
        low = int(np.argmin(np.abs(frequency - 10e3)))
        print(f"{prefix}loop_gain_10khz_db = {20 * np.log10(abs(gain_trace[low])):.2f}")


def noise(folder):
    values = read_values(folder / "post.txt")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not np.isfinite(temperature):
        raise MeasureError("SIGNOFF_TEMP is not set")
    amplify_operating_point(values)
    cs_total = values["cs_total"]
    print(f"cs_total_pf = {cs_total * 1e12:.4f}")
    # ngspice's onoise_total is the integrated rms voltage
    total = measure.input_noise_uvrms(values["onoise_10g"] ** 2, temperature, cs_total)
    low = measure.input_noise_uvrms(values["onoise_3g"] ** 2, temperature, cs_total)
    high = measure.input_noise_uvrms(values["onoise_30g"] ** 2, temperature, cs_total)
    print(f"input_noise_uvrms = {total:.2f}")
    print(f"opamp_noise_uvrms = {1e6 * values['onoise_10g'] / 4:.2f}")
    print(f"noise_fstop_change_pct = {100 * max(abs(low - total), abs(high - total)) / total:.3f}")


def conversion(folder, vdd):
    fields = ["kind", "index", "vin", "vref", "code0", "code1", "code2", "residue", "live", "vin_compare"]
    records = read_records(folder / "conversions.txt", fields)
    judged, tone = [], []
    for record in records:
        code = code_from_bits(record, vdd)
        row = (record["vin"], record["vref"], code, record["residue"])
        print(f"conversion {record['kind']} {int(record['index'])}: vin {record['vin']:+.4f} code {code} residue {record['residue']:+.4f} error {1e3 * measure.residue_error(*row):+.2f} mV", file=sys.stderr)
        if record["kind"] == "static":
            judged.append(row)
        elif record["kind"] == "tone":
            tone.append((record, row))
        else:
            raise MeasureError(f"conversions.txt: unknown kind {record['kind']}")
    errors, worst = measure.conversion_figures(judged)
    print(f"code_errors = {errors}")
    print(f"residue_error_mv = {worst:.3f}")
    held_live = max(abs(record["residue"] - record["live"]) for record in records)
    print(f"held_live_mv = {held_live * 1e3:.3f}")
    if tone:
        tone_errors = sum(measure.code_error(row[0], row[1], row[2]) for _, row in tone)
        print(f"tone_code_errors = {tone_errors}")
        print(f"tone_residue_peak_v = {max(abs(row[3]) for _, row in tone):.4f}")
        print(f"aperture_error_mv = {1e3 * max(abs(record['vin_compare'] - record['vin']) for record, _ in tone):.3f}")
    values = read_values(folder / "post.txt")
    if "power_mw" in values:
        print(f"power_mw = {values['power_mw']:.4f}")


def startup(folder):
    values = read_values(folder / "post.txt")
    records = read_records(folder / "startup_core.txt", ["kind", "time", "vin", "vref", "cm", "residue"])
    times, good = [], []
    for record in records:
        # forced D = +1
        error = measure.residue_error(record["vin"], record["vref"], 4, record["residue"])
        times.append(record["time"])
        good.append(abs(record["cm"] - 0.85) <= 0.020 and abs(error) <= 6.4e-3)
    started = True
    try:
        core = measure.first_lasting(times, good) - values["core_ramp_end"]
    except MeasureError as error:
        print(f"core: {error}", file=sys.stderr)
        core, started = values["core_end"] - values["core_ramp_end"], False
    # a stage that never started prints the simulated time after the ramp, a lower bound
    print(f"core_ready_us = {(core + values['core_ramp_end']) * 1e6:.3f}")
    print(f"startup_reached = {int(started)}")
    print(f"startup_us = {max(core, 0.0) * 1e6:.3f}")


# a started bias generator draws about 0.1 mA; a copy below this never left the zero-current state
COPY_STARTED_A = 20e-6


def bias_startup(folder):
    values = read_values(folder / "post.txt")
    # ngspice counts a source's current into its positive pin, so a supply that delivers reads negative
    copy_current = -values["copy_supply_current"]
    if copy_current < COPY_STARTED_A:
        raise MeasureError(f"the bench-started copy draws {copy_current * 1e6:.2f} uA, so it is no reference")
    lines = ("vbp", "vbn", "vcp", "vboostp", "vboostn", "vref_cm")
    trace = read_table(folder / "bias_startup.txt", 4 * len(lines))
    # a steady generator holds every line still over the second half of the hold after the ramp
    hold_start = 0.5 * (values["ramp_end"] + values["end"])
    started, worst, swing = True, 0.0, 0.0
    for index, line in enumerate(lines):
        time, value = trace[:, 4 * index], trace[:, 4 * index + 1]
        reference = trace[-1, 4 * index + 3]
        held = time >= hold_start
        if held.sum() < 3:
            raise MeasureError(f"bias_startup.txt: fewer than three points after {hold_start * 1e3:.3f} ms")
        swing = max(swing, float(np.ptp(value[held])))
        try:
            seconds = measure.settle_time(time, value, values["ramp_end"], 0.01 * abs(reference), final=reference)
        except MeasureError as error:
            print(f"bias line {line}: {error}", file=sys.stderr)
            seconds, started = values["end"] - values["ramp_end"], False
        worst = max(worst, seconds)
    # a generator that never started prints the simulated time after the ramp, a lower bound
    print(f"startup_reached = {int(started)}")
    print(f"startup_us = {worst * 1e6:.3f}")
    print(f"line_swing_mv = {swing * 1e3:.4f}")


def sampler(folder):
    values = read_values(folder / "post.txt")
    top_plates = [values["sump"], values["sumn"]]
    print(f"top_plate_error_mv = {1e3 * measure.worst_deviation(top_plates, values['vcmi']):.4f}")
    trace = read_table(folder / "sampler.txt", 4)
    time, source, response = trace[:, 0], trace[:, 1], trace[:, 3]
    if not np.allclose(time, trace[:, 2]):
        raise MeasureError("sampler.txt: the two traces are not on one time axis")
    # ngspice repeats the end point after linearize
    time, source, response = time[:-1], source[:-1], response[:-1]
    print(f"sampler_hd3_rejection_db = {measure.harmonic_rejection_db(time, response, 1e6):.2f}")
    print(f"sampling_lag_ns = {measure.tone_lag(time, source, response, 1e6) * 1e9:.4f}")


def main(argv):
    commands = ("settle", "gain", "loop", "noise", "conversion", "startup", "bias_startup", "sampler")
    if len(argv) != 1 or argv[0] not in commands:
        print("usage: post.py " + "|".join(commands), file=sys.stderr)
        return 2
    try:
        folder = run_dir()
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if argv[0] == "conversion":
            if not np.isfinite(vdd):
                raise MeasureError("SIGNOFF_VDD is not set")
            conversion(folder, vdd)
        else:
            globals()[argv[0]](folder)
    except (MeasureError, KeyError) as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
