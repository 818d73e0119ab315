#!/usr/bin/env python3
"""Writes the generated PWL stimulus block of a bench deck from the deck's own '* stimulus' lines.

A deck names its conversions in comment lines such as
    * stimulus period=200n vcm=0.85 rin=50
    * stimulus vin = 0 0 -0.4 0.4
    * stimulus codes = 3 3 0 6
and the block between '* begin generated stimulus' and '* end generated stimulus' is rewritten.
The input moves at 150 ns into the period before the conversion, while this stage amplifies, and
the forced selects move at 20 ns into the conversion's own period, while phi2 is low.
"""

import math
import sys
from pathlib import Path

BEGIN = "* begin generated stimulus (benches/stimulus.py)"
END = "* end generated stimulus"


class StimulusError(Exception):
    pass


def parse(lines):
    settings = {}
    vectors = {}
    for line in lines:
        if not line.startswith("* stimulus "):
            continue
        body = line[len("* stimulus ") :].strip()
        if "=" in body and body.split("=", 1)[0].strip() in ("vin", "codes", "tone"):
            name, values = body.split("=", 1)
            try:
                vectors.setdefault(name.strip(), []).extend(float(value) for value in values.split())
            except ValueError:
                raise StimulusError(f"unparsed stimulus line: {line.strip()}") from None
        else:
            for item in body.split():
                if "=" not in item:
                    raise StimulusError(f"unparsed stimulus setting: {item}")
                key, value = item.split("=", 1)
                settings[key] = value
    if "vin" not in vectors:
        raise StimulusError("deck has no '* stimulus vin =' line")
    for key in ("period", "vcm"):
        if key not in settings:
            raise StimulusError(f"deck has no stimulus setting {key}")
    if "codes" in vectors and len(vectors["codes"]) != len(vectors["vin"]):
        raise StimulusError("vin and codes differ in length")
    if "tone" in vectors and len(vectors["tone"]) != 3:
        raise StimulusError("tone takes amplitude, frequency and number of conversions")
    return settings, vectors


def seconds(text):
    scale = {"n": 1e-9, "u": 1e-6, "p": 1e-12}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def pwl(points):
    pairs = [f"{time * 1e9:.3f}n {value:.6g}" for time, value in points]
    rows = [" ".join(pairs[index : index + 8]) for index in range(0, len(pairs), 8)]
    return "\n+ ".join(rows)


def staircase(levels, period, offset, edge):
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] == levels[index - 1]:
            continue
        start = index * period - offset if offset > 0 else index * period + (-offset)
        points.append((start, levels[index - 1]))
        points.append((start + edge, levels[index]))
    if len(points) == 1:
        points.append((period, levels[0]))
    return points


def generate(settings, vectors):
    period = seconds(settings["period"])
    vcm = float(settings["vcm"])
    vin = vectors["vin"]
    lines = []

    # input moves 50 ns before the period starts, inside the previous amplify phase
    differential = staircase(vin, period, 50e-9, 2e-9)

    # a tone segment after the static conversions, crossing zero at its first sampling instant
    if "tone" in vectors:
        amplitude, frequency, count = vectors["tone"]
        sampling = float(settings.get("sampling", "93e-9"))
        begin = len(vin) * period - 50e-9
        first_sample = len(vin) * period + sampling
        differential.append((begin, vin[-1]))
        steps = int(round((count * period + 50e-9) / 1e-9))
        for step in range(steps + 1):
            time = begin + 2e-9 + step * 1e-9
            differential.append((time, amplitude * math.sin(2 * math.pi * frequency * (time - first_sample))))
    positive = [(time, vcm + value / 2) for time, value in differential]
    negative = [(time, vcm - value / 2) for time, value in differential]
    lines.append(f"vsrcp srcp 0 pwl({pwl(positive)})")
    lines.append(f"vsrcn srcn 0 pwl({pwl(negative)})")

    if "codes" in vectors:
        for bit in range(1, 7):
            levels = [1.0 if code >= bit else 0.0 for code in vectors["codes"]]
            points = staircase(levels, period, -20e-9, 0.2e-9)
            lines.append(f"vsel{bit} seld{bit} 0 pwl({pwl([(time, level) for time, level in points])})")
    return lines


def rewrite(path, check=False):
    text = Path(path).read_text().splitlines()
    if BEGIN not in text or END not in text:
        raise StimulusError(f"{path}: no generated stimulus block")
    settings, vectors = parse(text)
    start, stop = text.index(BEGIN), text.index(END)
    body = generate(settings, vectors)

    # selects swing to the supply
    body = [_scale_selects(line) for line in body]
    body = "\n".join(body).splitlines()
    new = text[: start + 1] + body + text[stop:]
    if check:
        return new == text
    Path(path).write_text("\n".join(new) + "\n")
    return True


def _scale_selects(line):
    if not line.startswith("vsel"):
        return line
    head, points = line.split("pwl(", 1)
    values = points.rstrip(")").replace("\n+", " ").split()
    for index in range(1, len(values), 2):
        values[index] = "{vdd}" if float(values[index]) > 0.5 else "0"
    pairs = [f"{values[index]} {values[index + 1]}" for index in range(0, len(values), 2)]
    rows = [" ".join(pairs[index : index + 8]) for index in range(0, len(pairs), 8)]
    return head + "pwl(" + "\n+ ".join(rows) + ")"


def main(argv):
    check = "--check" in argv
    paths = [arg for arg in argv if arg != "--check"]
    if not paths:
        print("usage: stimulus.py [--check] DECK ...", file=sys.stderr)
        return 2
    stale = []
    for path in paths:
        try:
            if not rewrite(path, check=check):
                stale.append(path)
        except (StimulusError, OSError) as error:
            print(f"stimulus: {error}", file=sys.stderr)
            return 1
    if stale:
        print("stimulus: out of date: " + " ".join(stale), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
