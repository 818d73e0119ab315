#!/usr/bin/env python3
"""Model bench: the stage model's parameters from block runs at the run's corner, its SNDR on a
coherent 1 MHz-region tone with an ideal 8-bit back end, and its held residue against the
transistors' on a 16-step ramp of the whole stage, run here at the same corner."""

import contextlib
import io
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402
from ramp import deck as ramp_deck  # noqa: E402
from ramp import environment, flatten, input_sources, records, run_all, static_levels  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SOURCES = [BENCHES / "model_tb.sv", ROOT / "model" / "stage_model.sv", ROOT / "rtl" / "encoder.sv"]

# 16 static conversions at -0.75 to +0.75 V, each 50 mV from the nearest threshold, in one deck
RAMP_LEVELS = [-0.75 + 0.1 * step for step in range(16)]
TONE_SAMPLES = 1024
TONE_CYCLES = 205
TONE_AMPLITUDE = 0.8 * 10 ** (-1 / 20)
VREF = 0.8
K_BOLTZMANN = 1.380649e-23
# the settle deck's large step starts when phi2 rises at 500 ns
SLEW_WINDOW = (500e-9, 530e-9)


def block_deck(name, header, netlist, edits=()):
    """A bench deck with the run's models and cells, and each (pattern, replacement) applied once."""
    text = flatten((BENCHES / name).read_text())
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
        if count != 1:
            raise MeasureError(f"{name} no longer has a line matching {pattern}")
    title, body = text.split("\n", 1)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def printed(text, names):
    """'name = value' figures, each once."""
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE):
        if name in names:
            if name in found:
                raise MeasureError(f"{name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise MeasureError(f"{name} = {value} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("no " + ", ".join(missing))
    return found


def post_figures(function, folder, names):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        function(folder)
    return printed(output.getvalue(), names)


def capacitors(folder):
    """Segment values as the mean of the two sides, and the summing node's own parasitic."""
    values = post.read_values(folder / "caps.txt")
    try:
        cf = (values["cfp"] + values["cfn"]) / 2
        cs = [(values[f"c{k}p"] + values[f"c{k}n"]) / 2 for k in range(1, 7)]
        cp = (values["sump"] + values["sumn"]) / 2 - cf - sum(cs)
    except KeyError as error:
        raise MeasureError(f"caps.txt has no {error}") from None
    if not 50e-15 < cf < 1e-12 or any(not 20e-15 < value < 1e-12 for value in cs) or cp < 0:
        raise MeasureError(f"capacitor values out of range: cf {cf}, cs {cs}, cp {cp}")
    return cf, cs, cp


def slew_rate(folder):
    trace = post.read_table(folder / "settle.txt", 2)
    time, value = trace[:, 0], trace[:, 1]
    inside = (time >= SLEW_WINDOW[0]) & (time <= SLEW_WINDOW[1])
    if inside.sum() < 10:
        raise MeasureError("settle.txt does not cover the amplify step")
    slope = np.abs(np.diff(value[inside]) / np.diff(time[inside]))
    return float(slope.max())


def parameters(folder, temperature):
    """The model's plusargs from the block runs in folder."""
    gains = printed((folder / "opamp_gain" / "run.log").read_text(), ("gain_low_db", "gain_mid_db", "gain_high_db"))
    loop = post_figures(post.loop, folder / "loop", ("loop_unity_mhz",))
    noise = post_figures(post.noise, folder / "noise", ("cs_total_pf", "opamp_noise_uvrms"))
    thresholds = printed((folder / "thresholds" / "run.log").read_text(), [f"threshold{k}_error_mv" for k in range(1, 7)])
    cf, cs, cp = capacitors(folder / "caps")
    beta = cf / (cf + sum(cs) + cp)
    cs_total = noise["cs_total_pf"] * 1e-12
    values = {
        "gain": 10 ** (min(gains.values()) / 20),
        # the loop crosses unity at beta times the op-amp's GBW
        "gbw": loop["loop_unity_mhz"] * 1e6 / beta,
        "slew": slew_rate(folder / "slew"),
        "cf": cf,
        "cp": cp,
        "sampled_noise": math.sqrt(2 * K_BOLTZMANN * (temperature + 273.15) / cs_total),
        # the noise bench refers the op-amp's output noise to the input through the gain of four
        "opamp_noise": 4 * noise["opamp_noise_uvrms"] * 1e-6,
    }
    for k in range(1, 7):
        values[f"cs{k}"] = cs[k - 1]
        values[f"offset{k}"] = thresholds[f"threshold{k}_error_mv"] * 1e-3
    return values


def run_model(folder, name, arguments):
    image = folder / "model.vvp"
    if not image.is_file():
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise MeasureError(f"iverilog failed:\n{compiled.stderr[-2000:]}")
    run = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"vvp failed on the {name} run")
    rows = [tuple(map(float, fields)) for fields in re.findall(r"^conversion \d+ (\S+) (\S+) (\S+)$", run.stdout, re.MULTILINE)]
    count = printed(run.stdout, ("conversions",))["conversions"]
    if count != len(rows) or not rows:
        raise MeasureError(f"the {name} run printed {len(rows)} conversions of {count}")
    return rows


def agreement(transistors, model_rows):
    """Largest |model residue - transistor residue|. A conversion that the two decide differently
    counts too, with residues about Vref apart."""
    if len(transistors) != len(model_rows):
        raise MeasureError(f"{len(model_rows)} model conversions for {len(transistors)} transistor ones")
    worst = 0.0
    for (vin, _vref, code, residue), (_sampled, model_code, model_residue) in zip(transistors, model_rows):
        if int(model_code) != code:
            print(f"at vin {vin:+.4f} V the model decided {int(model_code)} and the transistors {code}", file=sys.stderr)
        worst = max(worst, abs(model_residue - residue))
    return worst


def main():
    try:
        folder, header, netlist, vdd, kit_cells = environment()
        temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not math.isfinite(temperature):
            raise MeasureError("SIGNOFF_TEMP is not set")
        slew_edits = [
            (r"^tran 0\.05n 1\.5u 0 0\.1n$", f"tran 0.05n {SLEW_WINDOW[1] * 1e9:.0f}n 0 0.1n"),
            (r"^meas tran final find vres at=1490e-9\n", ""),
            (r'^echo "final \$&final" >> post\.txt\n', ""),
        ]
        jobs = [
            (folder / "opamp_gain", block_deck("opamp_gain.sp", header, netlist)),
            (folder / "loop", block_deck("loop.sp", header, netlist)),
            (folder / "noise", block_deck("noise.sp", header, netlist)),
            (folder / "thresholds", block_deck("thresholds.sp", header, netlist)),
            (folder / "caps", block_deck("cap_values.sp", header, netlist)),
            (folder / "slew", block_deck("settle.sp", header, netlist, slew_edits)),
            (folder / "ramp", ramp_deck(header, netlist, kit_cells, input_sources(static_levels(RAMP_LEVELS)), len(RAMP_LEVELS))),
        ]
        # one deck at a time, so that the bench holds one core and one deck's memory as signoff expects
        for job in jobs:
            run_all([job])

        arguments = [f"+{name}={value:.9g}" for name, value in parameters(folder, temperature).items()]
        for argument in arguments:
            print(f"model parameter {argument[1:]}")

        transistors = records(folder / "ramp", vdd)
        if len(transistors) != len(RAMP_LEVELS):
            raise MeasureError(f"{len(transistors)} ramp conversions, expected {len(RAMP_LEVELS)}")
        inputs = folder / "ramp_inputs.txt"
        inputs.write_text("".join(f"{vin:.9f} {vref:.9f}\n" for vin, vref, _, _ in transistors))
        # the transistors' inputs are the sampled values, so the ramp runs without the sampled noise
        ramp_arguments = [argument for argument in arguments if not argument.startswith(("+sampled_noise=", "+opamp_noise="))]
        difference = agreement(transistors, run_model(folder, "model_ramp", ramp_arguments + [f"+inputs={inputs}"]))

        tone = run_model(folder, "model_tone", arguments + [f"+samples={TONE_SAMPLES}", f"+cycles={TONE_CYCLES}", f"+amplitude={TONE_AMPLITUDE}"])
        estimate = measure.back_end([row[1] for row in tone], [row[2] for row in tone], VREF)
        sndr, sfdr, thd = measure.coherent_spectrum(estimate, TONE_CYCLES)
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {sndr:.2f}")
    print(f"sfdr_db = {sfdr:.2f}")
    print(f"thd_db = {thd:.2f}")
    print(f"agreement_mv = {difference * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
