#!/usr/bin/env python3
"""The encoder through the kit's stock OpenROAD flow (sky130hd), then its worst setup and hold slack
at the slow and fast corners and the routing violations."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "encoder" / "config.mk"
TIMING = ROOT / "flow" / "encoder" / "timing.tcl"
DESIGN = "chronosettle_encoder"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class FlowError(Exception):
    pass


def environment():
    values = {}
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
        values[name] = Path(os.environ[name])
    return values


def route_violations(metrics):
    """Detailed-routing DRC count from the flow's metrics; a metrics file without it is an error."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: {error}") from None
    if not isinstance(data, dict) or "detailedroute__route__drc_errors" not in data:
        raise FlowError("route metrics hold no drc_errors count")
    value = data["detailedroute__route__drc_errors"]
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"route metrics: drc_errors is {value!r}")
    return value


def slacks(text, corner):
    """Worst setup and hold slack at one corner from timing.tcl's output, in ns."""
    found = {}
    for kind, value in re.findall(rf"^slack {corner} (setup|hold) (\S+)\s*$", text, re.MULTILINE):
        if kind in found:
            raise FlowError(f"{corner} {kind} slack printed twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"{corner} {kind} slack is not a number: {value}") from None
        # OpenSTA prints a huge slack where no path is constrained
        if not math.isfinite(found[kind]) or abs(found[kind]) > 1e6:
            raise FlowError(f"{corner} {kind} slack {value}: no constrained path")
    for kind in ("setup", "hold"):
        if kind not in found:
            raise FlowError(f"no {corner} {kind} slack in the timing report")
    return found["setup"], found["hold"]


def run(command, log, environ, minutes):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environ, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {minutes} minutes, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:3])} failed, see {log}")


def main():
    try:
        paths = environment()
        work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
        work.mkdir(parents=True, exist_ok=True)
        environ = dict(os.environ, PROJECT_ROOT=str(ROOT))
        make = ["make", "-C", str(paths["FLOW_HOME"]), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"PROJECT_ROOT={ROOT}"]
        run(make + ["finish"], work / "flow.log", environ, 12)

        results = work / "results" / "sky130hd" / DESIGN / "base"
        metrics = work / "logs" / "sky130hd" / DESIGN / "base" / "5_2_route.json"
        if not metrics.is_file():
            raise FlowError(f"{metrics} was not written")
        violations = route_violations(metrics.read_text())

        figures = {}
        for corner, name in LIBERTY.items():
            liberty = paths["PDK_ROOT"] / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / name
            if not liberty.is_file():
                raise FlowError(f"{liberty} is missing")
            log = work / f"timing_{corner}.log"
            timing_env = dict(environ, RESULTS_DIR=str(results), LIBERTY=str(liberty), CORNER_NAME=corner)
            run(["openroad", "-exit", "-no_init", str(TIMING)], log, timing_env, 5)
            figures[corner] = slacks(log.read_text(), corner)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner, (setup, hold) in figures.items():
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
