#!/usr/bin/env python3
"""Encoder benches in Icarus, on the RTL and on the synthesised cell netlist: the self-checking bench
around the stage model and the reset test."""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHECKED = ROOT / "benches" / "encoder_tb.sv"
RESET = ROOT / "benches" / "encoder_reset_tb.sv"
MODEL = ROOT / "model" / "stage_model.sv"
RTL = ROOT / "rtl" / "encoder.sv"
GATES = ROOT / "build" / "encoder" / "encoder.v"
CELLS = ("primitives.v", "sky130_fd_sc_hd.v")
# the kit's cell models: functional, with a small delay on every gate
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.1"]
MINIMUM_CONVERSIONS = 192


class BenchError(Exception):
    pass


def views():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    cells = [Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog" / name for name in CELLS]
    for path in [RTL, GATES, MODEL, CHECKED, RESET] + cells:
        if not path.is_file():
            raise BenchError(f"{path} is missing (run make encoder first for the cell netlist)")
    return {"rtl": ([RTL], []), "cells": ([GATES] + cells, DEFINES)}


def figures(text, names):
    """The 'name = integer' lines of a bench's output; each name exactly once."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE):
        if name not in names:
            continue
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} = {value} is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return found


def checked_failures(text):
    """Failed checks of the self-checking bench; a short or missing run is an error, not a pass."""
    counts = figures(text, ("conversions", "checks", "failures"))
    if counts["conversions"] < MINIMUM_CONVERSIONS:
        raise BenchError(f"only {counts['conversions']} conversions ran")
    if counts["checks"] != 2 * counts["conversions"]:
        raise BenchError(f"{counts['checks']} checks for {counts['conversions']} conversions")
    return counts["failures"]


def reset_unknown(text):
    return figures(text, ("reset_unknown_outputs",))["reset_unknown_outputs"]


def simulate(folder, name, sources, defines):
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", *defines, "-o", str(image), *map(str, sources)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {name}:\n{compiled.stderr[-2000:]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on {name}:\n{run.stderr[-2000:]}")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="encoder_tb_"))
    try:
        failures = unknown = 0
        for view, (sources, defines) in views().items():
            output = simulate(folder, f"checked_{view}", [CHECKED, MODEL, *sources], defines)
            count = checked_failures(output)
            print(f"{view}: {count} failed checks")
            failures += count
            output = simulate(folder, f"reset_{view}", [RESET, *sources], defines)
            count = reset_unknown(output)
            print(f"{view}: {count} unknown outputs after reset")
            unknown += count
    except (BenchError, OSError) as error:
        print(f"encoder_tb: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
