#!/usr/bin/env python3
"""Slow-ramp bench: 64 conversions of the whole stage as four 16-step decks in parallel, and four of them
again with the simulator tolerances tightened tenfold."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from post import code_from_bits, read_records  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches" / "conversion.sp"
STEPS = 64
PARTS = 4
WARMUP = 2
PERIOD = 200e-9
SAMPLING = 93e-9
FULL_SCALE = 0.8
VCM = 0.85
TOLERANCE_STEPS = (0, 21, 42, 63)
TIGHT = ".options reltol=1e-4 abstol=1e-13 vntol=1e-7"
FIELDS = ["kind", "index", "vin", "vref", "code0", "code1", "code2", "residue", "live", "vin_compare"]


def level(step):
    return -FULL_SCALE + 2 * FULL_SCALE * (step + 0.5) / STEPS


def flatten(text, seen=()):
    def expand(match):
        path = ROOT / match.group(1)
        if path in seen:
            raise MeasureError(f"include loop at {path}")
        if not path.is_file():
            raise MeasureError(f"included file {path} is missing (run make first)")
        return flatten(path.read_text(), seen + (path,))

    return re.sub(r"^\.include \$ROOT/(\S+)\s*$", expand, text, flags=re.MULTILINE)


def pwl(points):
    pairs = [f"{time * 1e9:.3f}n {value:.6f}" for time, value in points]
    return "\n+ ".join(" ".join(pairs[index : index + 8]) for index in range(0, len(pairs), 8))


def input_sources(points):
    positive = [(time, VCM + value / 2) for time, value in points]
    negative = [(time, VCM - value / 2) for time, value in points]
    return f"vsrcp srcp 0 pwl({pwl(positive)})\nvsrcn srcn 0 pwl({pwl(negative)})"


def ramp_points(first, count):
    # flat through the warm-up, then a straight ramp through the judged sampling instants
    start = WARMUP * PERIOD + SAMPLING
    stop = start + count * PERIOD
    return [(0.0, level(first)), (start, level(first)), (stop, level(first) + count * 2 * FULL_SCALE / STEPS)]


def static_levels(levels):
    """Input points holding each level through one conversion, after the warm-up conversions."""
    held = [levels[0]] * WARMUP + list(levels)
    points = [(0.0, held[0])]
    for index in range(1, len(held)):
        edge = index * PERIOD - 50e-9
        points += [(edge, held[index - 1]), (edge + 2e-9, held[index])]
    return points


def static_points(steps):
    return static_levels([level(step) for step in steps])


def deck(header, netlist, kit_cells, sources, judged, tight=False, reference_ohms=None):
    text = flatten(TEMPLATE.read_text())
    if reference_ohms is not None:
        for line in ("rrefp refpsrc vrefp 10", "rrefn refnsrc vrefn 10"):
            if line not in text:
                raise MeasureError(f"conversion deck no longer has '{line}'")
            text = text.replace(line, line[: -len("10")] + f"{reference_ohms:g}")
    begin = "* begin generated stimulus (benches/stimulus.py)"
    end = "* end generated stimulus"
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    text = head + begin + "\n" + sources + "\n" + end + tail
    periods = WARMUP + judged
    replacements = {
        r"^let statics = \d+$": f"let statics = {judged}",
        r"^let tones = \d+$": "let tones = 0",
        r"^tran 0\.1n \S+ 0 0\.5n$": f"tran 0.1n {periods * PERIOD * 1e9:.0f}n 0 0.5n",
    }
    for pattern, value in replacements.items():
        text, count = re.subn(pattern, value, text, flags=re.MULTILINE)
        if count != 1:
            raise MeasureError(f"conversion deck no longer has a line matching {pattern}")
    title, body = text.split("\n", 1)
    includes = [f".include {header}", f".include {netlist}", f".include {kit_cells}"]
    if tight:
        includes.append(TIGHT)
    return "chronosettle ramp part\n" + "\n".join(includes) + "\n" + body


def run_all(jobs):
    processes = []
    for folder, text in jobs:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        log = open(folder / "run.log", "w")
        processes.append((folder, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log))
    failed = []
    for folder, process, log in processes:
        if process.wait() != 0:
            failed.append(folder.name)
        log.close()
    if failed:
        raise MeasureError("ngspice failed in " + ", ".join(failed))


def records(folder, vdd):
    rows = []
    for record in read_records(folder / "conversions.txt", FIELDS):
        rows.append((record["vin"], record["vref"], code_from_bits(record, vdd), record["residue"]))
    return rows


def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"environment incomplete: {error}") from None
    if not os.environ.get("PDK_ROOT"):
        raise MeasureError("PDK_ROOT is not set, so the kit's standard-cell netlist cannot be found")
    kit_cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not kit_cells.is_file():
        raise MeasureError(f"kit cell netlist {kit_cells} is missing")
    return folder, header, netlist, vdd, kit_cells


def main():
    started = time.monotonic()
    try:
        folder, header, netlist, vdd, kit_cells = environment()
        size = STEPS // PARTS
        jobs = []
        for part in range(PARTS):
            sources = input_sources(ramp_points(part * size, size))
            jobs.append((folder / f"part{part}", deck(header, netlist, kit_cells, sources, size)))
        sources = input_sources(static_points(TOLERANCE_STEPS))
        jobs.append((folder / "tolerance_normal", deck(header, netlist, kit_cells, sources, len(TOLERANCE_STEPS))))
        jobs.append((folder / "tolerance_tight", deck(header, netlist, kit_cells, sources, len(TOLERANCE_STEPS), tight=True)))
        run_all(jobs)

        ramp = []
        for part in range(PARTS):
            ramp += records(folder / f"part{part}", vdd)
        if len(ramp) != STEPS:
            raise MeasureError(f"{len(ramp)} ramp conversions, expected {STEPS}")
        for step, (vin, vref, code, residue) in enumerate(ramp):
            error = measure.residue_error(vin, vref, code, residue)
            print(f"ramp step {step:2d}: vin {vin:+.4f} V, code {code}, residue {residue:+.4f} V, error {error * 1e3:+.2f} mV")
        errors, worst = measure.conversion_figures(ramp)

        normal = records(folder / "tolerance_normal", vdd)
        tight = records(folder / "tolerance_tight", vdd)
        if len(normal) != len(TOLERANCE_STEPS):
            raise MeasureError("tolerance runs gave the wrong number of conversions")
        shift = measure.tolerance_shift(normal, tight)
    except (MeasureError, OSError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    print(f"code_errors = {errors}")
    print(f"residue_error_mv = {worst:.3f}")
    print(f"tolerance_shift_mv = {shift * 1e3:.4f}")
    print(f"ramp wall time {time.monotonic() - started:.0f} s for six decks in parallel")
    return 0


if __name__ == "__main__":
    sys.exit(main())
