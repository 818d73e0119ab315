#!/usr/bin/env python3
"""Op-amp budget for the chronosettle MDAC: overdrive- and slew-aware settling model."""

import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class BudgetError(Exception):
    pass


# kT/C bound: 16kT/Cs,tot <= (1/12) (Vpp/2^N)^2 with Vpp = 2 (Vdd - 4 Veff)
def ktc_constant_pf(temperature_k=400.0, noise_factor=16.0):
    return noise_factor * 12.0 / 4.0 * BOLTZMANN * temperature_k * 1e12


def cs_total_min_pf(bits, vdd, veff, temperature_k=400.0):
    swing = vdd - 4.0 * veff
    if swing <= 0:
        return math.inf
    return ktc_constant_pf(temperature_k) * (2.0**bits / swing) ** 2


# moderate-inversion effective overdrive: V'eff = 2 n UT (1 + e^-x) ln(1 + e^x), x = Veff/(2 n UT)
def veff_prime(veff, slope_factor, temperature_k):
    thermal_voltage = BOLTZMANN * temperature_k / CHARGE
    x = veff / (2.0 * slope_factor * thermal_voltage)
    return 2.0 * slope_factor * thermal_voltage * (1.0 + np.exp(-x)) * np.logaddexp(0.0, x)


# parasitics scale as (0.175/Veff)^2 at fixed current
def parasitic_scale(veff, reference=0.175):
    return (reference / veff) ** 2


def slewing(veff, vsig, beta):
    return veff / (2.0 * vsig * beta) <= 1.0


@dataclass
class Point:
    veff: float
    veff_prime: float
    ids: float
    total_current: float
    cpi: float
    cpo: float
    beta: float
    ceff: float
    gm: float
    unity_loop_hz: float
    slews: bool
    tslew: float
    tsns: float
    tset1: float
    tset2: float


def settling_point(veff, ids, stage, coefficients, slope_factor, temperature_k, branch_ratio):
    co = stage["cf_pf"] * 1e-12
    cs = stage["cs_total_pf"] * 1e-12 - co
    load = (stage["load_pf"] + stage["band_limit_pf"]) * 1e-12
    gain = stage["gain"]
    vsig = stage["vsig"]
    bits = stage["bits"]

    scale = parasitic_scale(veff)
    cpi = coefficients["alpha_pi"] * scale * ids
    cpo = coefficients["alpha_po"] * scale * ids * branch_ratio
    beta = co / (co + cs + cpi)
    ceff = cpo + load + co * (cs + cpi) / (co + cs + cpi)
    effective = float(veff_prime(veff, slope_factor, temperature_k))
    gm = 2.0 * ids / effective
    tau = ceff / (gm * beta)

    accuracy = 2.0 ** (bits + 2) / gain
    tset1 = tau * math.log(accuracy)
    ratio = effective / (2.0 * vsig * beta)
    if ratio <= 1.0:
        tslew = ceff * vsig / ids * (1.0 - ratio)
        tsns = tau * math.log(accuracy * ratio)
    else:
        tslew, tsns = 0.0, tset1
    return Point(
        veff=veff,
        veff_prime=effective,
        ids=ids,
        total_current=2.0 * ids * (1.0 + branch_ratio),
        cpi=cpi,
        cpo=cpo,
        beta=beta,
        ceff=ceff,
        gm=gm,
        unity_loop_hz=gm * beta / (2.0 * math.pi * ceff),
        slews=ratio <= 1.0,
        tslew=tslew,
        tsns=tsns,
        tset1=tset1,
        tset2=tslew + tsns,
    )


REQUIRED = {
    "stage": ["bits", "gain", "cf_pf", "cs_total_pf", "load_pf", "band_limit_pf", "vsig", "driver_delay_ns", "settle_limit_ns", "settle_target_ns"],
    "corner": ["name", "vdd", "temperature_c"],
    "opamp": ["max_current_ma", "current_spread", "branch_ratio", "output_swing", "veff_min", "veff_max", "veff_points", "current_points"],
}


def load_design(path):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"design file not found: {path}")
    try:
        design = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BudgetError(f"{path}: not valid TOML: {error}") from None
    for table, keys in REQUIRED.items():
        if not isinstance(design.get(table), dict):
            raise BudgetError(f"{path}: missing table [{table}]")
        for key in keys:
            if key not in design[table]:
                raise BudgetError(f"{path}: missing [{table}] {key}")
            value = design[table][key]
            if key == "name":
                if not isinstance(value, str):
                    raise BudgetError(f"{path}: [{table}] {key} must be a string")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BudgetError(f"{path}: [{table}] {key} must be a number, not {value!r}")
    for key in ("bits", "gain", "cf_pf", "cs_total_pf", "vsig", "max_current_ma", "current_spread", "vdd", "veff_min", "veff_max"):
        table = next(name for name, keys in REQUIRED.items() if key in keys)
        if design[table][key] <= 0:
            raise BudgetError(f"{path}: [{table}] {key} must be positive")
    if design["opamp"]["veff_min"] >= design["opamp"]["veff_max"]:
        raise BudgetError(f"{path}: veff_min must be below veff_max")
    return design


def load_coefficients(path, corner):
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"coefficient file not found: {path} (run model/characterise.py)")
    try:
        data = json.loads(path.read_text())
        values = data["corners"][corner]
        result = {key: float(values[key]) for key in ("alpha_pi", "alpha_po", "slope_factor", "mu_cox")}
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise BudgetError(f"{path}: unreadable coefficients for corner {corner}: {error!r}") from None
    if not all(math.isfinite(value) and value > 0 for value in result.values()):
        raise BudgetError(f"{path}: coefficients for corner {corner} must be positive")
    return result


def sweep(design, coefficients):
    stage, corner, opamp = design["stage"], design["corner"], design["opamp"]
    temperature_k = corner["temperature_c"] + 273.15
    branch_ratio = opamp["branch_ratio"]
    # the current limit holds at the worst corner, where constant-gm bias runs highest
    max_ids = opamp["max_current_ma"] * 1e-3 / opamp["current_spread"] / (2.0 * (1.0 + branch_ratio))
    points = []
    for veff in np.linspace(opamp["veff_min"], opamp["veff_max"], int(opamp["veff_points"])):
        if corner["vdd"] - 4.0 * veff < opamp["output_swing"]:
            continue
        if cs_total_min_pf(stage["bits"], corner["vdd"], veff) > stage["cs_total_pf"]:
            continue
        for ids in np.linspace(max_ids / opamp["current_points"], max_ids, int(opamp["current_points"])):
            points.append(
                settling_point(float(veff), float(ids), stage, coefficients, coefficients["slope_factor"], temperature_k, branch_ratio)
            )
    if not points:
        raise BudgetError("no overdrive meets both the output swing and the kT/C bound")
    return points


def best(points):
    return min(points, key=lambda point: point.tset2)


def report(design, point):
    stage = design["stage"]
    predicted = stage["driver_delay_ns"] + point.tset2 * 1e9
    lines = [
        f"corner {design['corner']['name']}, {design['corner']['vdd']} V, {design['corner']['temperature_c']} C",
        f"kT/C constant (16kT at 400 K) = {ktc_constant_pf():.4e} pF",
        f"Cs,tot bound at this Veff = {cs_total_min_pf(stage['bits'], design['corner']['vdd'], point.veff):.3f} pF (design {stage['cs_total_pf']} pF)",
        f"Veff = {point.veff * 1e3:.1f} mV, V'eff = {point.veff_prime * 1e3:.1f} mV",
        f"input-device current = {point.ids * 1e6:.1f} uA, op-amp current = {point.total_current * 1e3:.3f} mA at ss",
        f"gm = {point.gm * 1e3:.2f} mS, Cpi = {point.cpi * 1e15:.0f} fF, Cpo = {point.cpo * 1e15:.0f} fF",
        f"beta = {point.beta:.3f}, Ceff = {point.ceff * 1e15:.0f} fF, loop unity gain = {point.unity_loop_hz / 1e6:.0f} MHz",
        f"slewing = {'yes' if point.slews else 'no'}, tslew = {point.tslew * 1e9:.2f} ns, ts,ns = {point.tsns * 1e9:.2f} ns",
        f"tset2 = {point.tset2 * 1e9:.2f} ns (tset1 without slewing {point.tset1 * 1e9:.2f} ns)",
        f"predicted_settle_ns = {predicted:.2f}",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", default="model/budget.toml")
    parser.add_argument("--coefficients", default="build/budget/coefficients.json")
    parser.add_argument("--out", default="build/budget/budget.json")
    arguments = parser.parse_args(argv)
    try:
        design = load_design(arguments.design)
        coefficients = load_coefficients(arguments.coefficients, design["corner"]["name"])
        point = best(sweep(design, coefficients))
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2
    print(report(design, point))
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    result = {key: getattr(point, key) for key in point.__dataclass_fields__}
    result["predicted_settle_ns"] = design["stage"]["driver_delay_ns"] + point.tset2 * 1e9
    out.write_text(json.dumps(result, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
