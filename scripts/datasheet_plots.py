#!/usr/bin/env python3
"""Writes the datasheet's curves to doc/plots/ from the run folders of `signoff run` (or `make test`)
under build/signoff/chronosettle/spec: settling at ss, the model's spectrum at its worst corner and
the slow ramp's residue against the input."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from post import code_from_bits, read_records, read_table  # noqa: E402
from ramp import FIELDS  # noqa: E402

VREF = 0.8
TONE_CYCLES = 205
BAND = 1.6e-3
SIZE = (6.0, 3.6)


def worst_corner(values, row):
    """The corner of a row's worst figure in spec/values.csv (least for a min row)."""
    best = None
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") == row and record.get("value") not in (None, ""):
                value = float(record["value"])
                if best is None or value < best[0]:
                    best = (value, record["where"].split()[0])
    if best is None:
        raise MeasureError(f"{values} has no figure for {row}")
    return best[1]


def settling(spec, out):
    trace = read_table(spec / "settle" / "ss" / "settle.txt", 2)
    time, residue = trace[:, 0], trace[:, 1]
    final = residue[-1]
    window = (time >= 480e-9) & (time <= 620e-9)
    figure, (full, zoom) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    full.plot((time[window] - 500e-9) * 1e9, residue[window], color="tab:blue")
    full.set_xlabel("time after phi2 rises (ns)")
    full.set_ylabel("residue (V)")
    full.set_title("Worst amplify step, ss")
    zoom.plot((time[window] - 500e-9) * 1e9, (residue[window] - final) * 1e3, color="tab:blue")
    for edge in (-BAND, BAND):
        zoom.axhline(edge * 1e3, color="tab:red", linestyle="--", linewidth=0.8)
    zoom.set_ylim(-8, 8)
    zoom.set_xlabel("time after phi2 rises (ns)")
    zoom.set_ylabel("error against the final value (mV)")
    zoom.set_title("The 1.6 mV band")
    figure.tight_layout()
    figure.savefig(out / "settling_ss.png", dpi=100)
    plt.close(figure)


def spectrum(spec, corner, out):
    text = (spec / "model" / corner / "model_tone.log").read_text()
    rows = [tuple(map(float, fields)) for fields in re.findall(r"^conversion \d+ (\S+) (\S+) (\S+)$", text, re.MULTILINE)]
    if len(rows) < 1024:
        raise MeasureError(f"the model's tone run at {corner} has {len(rows)} conversions")
    estimate = measure.back_end([row[1] for row in rows], [row[2] for row in rows], VREF)
    sndr, sfdr, thd = measure.coherent_spectrum(estimate, TONE_CYCLES)
    power = np.abs(np.fft.rfft(estimate - estimate.mean())) ** 2
    full_scale = (VREF * len(estimate) / 2) ** 2
    frequency = np.arange(power.size) * 5.0 / len(estimate)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-20), color="tab:blue", linewidth=0.7)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"Model at {corner}: SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB, THD {thd:.1f} dB")
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", dpi=100)
    plt.close(figure)


def ramp(spec, vdd, out):
    rows = []
    for part in sorted((spec / "ramp" / "tt").glob("part*")):
        for record in read_records(part / "conversions.txt", FIELDS):
            rows.append((record["vin"], code_from_bits(record, vdd), record["residue"], record["vref"]))
    if len(rows) < 64:
        raise MeasureError(f"the ramp run has {len(rows)} conversions")
    rows.sort()
    vin = np.array([row[0] for row in rows])
    residue = np.array([row[2] for row in rows])
    ideal = np.array([4 * row[0] - (row[1] - 3) * row[3] for row in rows])
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.6, SIZE[1]))
    left.plot(vin, residue, "o", markersize=3, color="tab:blue")
    left.set_xlabel("input (V)")
    left.set_ylabel("held residue (V)")
    left.set_title("Slow ramp, tt")
    right.plot(vin, (residue - ideal) * 1e3, "o", markersize=3, color="tab:blue")
    right.set_xlabel("input (V)")
    right.set_ylabel("residue - (4 Vin - D Vref) (mV)")
    right.set_title("Residue error")
    figure.tight_layout()
    figure.savefig(out / "ramp_residue.png", dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--spec", type=Path, default=ROOT / "build" / "signoff" / "chronosettle" / "spec")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    try:
        corner = worst_corner(args.spec / "values.csv", "sndr")
        settling(args.spec, args.out)
        spectrum(args.spec, corner, args.out)
        ramp(args.spec, 1.8, args.out)
    except (MeasureError, OSError, ValueError, KeyError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
