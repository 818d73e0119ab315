#!/usr/bin/env python3
"""Device characterisation for the budget model: runs model/characterise.sp and fits its coefficients."""

import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
WIDTH_UM = 10.0
VEFF_REFERENCE = 0.175

# the op-amp's input pair (PMOS) and output cascodes (NMOS) as drawn
LENGTHS_UM = {"pfet": 0.18, "nfet": 0.25}

CORNERS = {"tt": 27.0, "ss": -20.0}


class CharacteriseError(Exception):
    pass


def run_deck(deck, corner, temperature, out_dir):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharacteriseError("PDK_ROOT is not set, so the kit's model library cannot be found")
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.exists():
        raise CharacteriseError(f"kit model library not found: {library}")
    data = out_dir / f"char_{corner}.txt"
    text = Path(deck).read_text()
    fields = (
        ("@LIB@", library),
        ("@CORNER@", corner),
        ("@TEMP@", temperature),
        ("@OUT@", data),
        ("@LP@", LENGTHS_UM["pfet"]),
        ("@LN@", LENGTHS_UM["nfet"]),
    )
    for key, value in fields:
        text = text.replace(key, str(value))
    run_deck_path = out_dir / f"characterise_{corner}.sp"
    run_deck_path.write_text(text)
    if data.exists():
        data.unlink()
    result = subprocess.run(["ngspice", "-b", str(run_deck_path)], capture_output=True, text=True)
    (out_dir / f"characterise_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data.exists():
        raise CharacteriseError(f"ngspice failed on {run_deck_path} (see its .log)")
    return data


def read_sweep(path):
    sweeps = {"nfet": [], "pfet": []}
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["device", "vgs", "id", "cgg", "cdd"]:
            raise CharacteriseError(f"{path}: unexpected header {header}")
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != 5 or fields[0] not in sweeps:
                raise CharacteriseError(f"{path}:{number}: unparsed line {line.strip()!r}")
            try:
                sweeps[fields[0]].append([float(value) for value in fields[1:]])
            except ValueError as error:
                raise CharacteriseError(f"{path}:{number}: {error}") from None
    result = {}
    for device, rows in sweeps.items():
        if len(rows) < 20:
            raise CharacteriseError(f"{path}: too few points for {device}")
        result[device] = np.array(rows)
    return result


def ekv_current(vgs, vth, slope, mu_cox, thermal_voltage, length_um):
    # moderate-inversion drain current: Ids = 2 n muCox W/L UT^2 ln(1 + e^x)^2, x = (Vgs - Vth)/(2 n UT)
    x = (vgs - vth) / (2.0 * slope * thermal_voltage)
    return 2.0 * slope * mu_cox * (WIDTH_UM / length_um) * thermal_voltage**2 * np.logaddexp(0.0, x) ** 2


def fit_device(sweep, temperature_c, length_um):
    thermal_voltage = BOLTZMANN * (temperature_c + 273.15) / CHARGE
    vgs, current, cgg, cdd = sweep.T
    current = np.abs(current)

    # weak to moderate inversion only, where the model's relation holds
    usable = (current > 1e-9) & (current < 1e-3)
    if usable.sum() < 10:
        raise CharacteriseError("too few usable points for the fit")
    vgs_fit, current_fit = vgs[usable], current[usable]

    def log_model(v, vth, slope, log_mu_cox):
        return np.log(ekv_current(v, vth, slope, math.exp(log_mu_cox), thermal_voltage, length_um))

    guess = [vgs_fit[np.argmin(np.abs(current_fit - 1e-6))], 1.4, math.log(1e-4)]
    (vth, slope, log_mu_cox), _ = curve_fit(log_model, vgs_fit, np.log(current_fit), p0=guess, maxfev=20000)

    # keep the fit to the strong side of moderate inversion, up to 0.3 V of overdrive
    window = (vgs > vth - 0.1) & (vgs < vth + 0.3)
    (vth, slope, log_mu_cox), _ = curve_fit(
        log_model, vgs[window], np.log(current[window]), p0=[vth, slope, log_mu_cox], maxfev=20000
    )
    residual = np.log(current[window]) - log_model(vgs[window], vth, slope, log_mu_cox)

    vgs_reference = vth + VEFF_REFERENCE
    current_reference = float(np.exp(np.interp(vgs_reference, vgs, np.log(current))))
    cgg_reference = float(np.interp(vgs_reference, vgs, cgg))
    cdd_reference = float(np.interp(vgs_reference, vgs, cdd))
    return {
        "vth": float(vth),
        "slope_factor": float(slope),
        "mu_cox": float(math.exp(log_mu_cox)),
        "fit_rms_log_error": float(np.sqrt(np.mean(residual**2))),
        "ids_at_reference": current_reference,
        "cgg_at_reference": cgg_reference,
        "cdd_at_reference": cdd_reference,
        "alpha_gate": cgg_reference / current_reference,
        "alpha_drain": cdd_reference / current_reference,
    }


def coefficients(sweeps, temperature_c):
    devices = {name: fit_device(sweep, temperature_c, LENGTHS_UM[name]) for name, sweep in sweeps.items()}

    # PMOS input pair: Cpi per amp of input-device current; the output node carries one NMOS and one PMOS cascode drain
    return {
        "temperature_c": temperature_c,
        "devices": devices,
        "alpha_pi": devices["pfet"]["alpha_gate"],
        "alpha_po": devices["pfet"]["alpha_drain"] + devices["nfet"]["alpha_drain"],
        "slope_factor": devices["pfet"]["slope_factor"],
        "mu_cox": devices["pfet"]["mu_cox"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default="model/characterise.sp")
    parser.add_argument("--out", default="build/budget")
    arguments = parser.parse_args(argv)
    out_dir = Path(arguments.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    result = {"width_um": WIDTH_UM, "length_um": LENGTHS_UM, "veff_reference": VEFF_REFERENCE, "corners": {}}
    try:
        for corner, temperature in CORNERS.items():
            data = run_deck(arguments.deck, corner, temperature, out_dir)
            result["corners"][corner] = coefficients(read_sweep(data), temperature)
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    target = out_dir / "coefficients.json"
    target.write_text(json.dumps(result, indent=2) + "\n")
    for corner, values in result["corners"].items():
        print(
            f"{corner}: alpha_pi = {values['alpha_pi'] * 1e9:.3f} pF/mA, alpha_po = {values['alpha_po'] * 1e9:.3f} pF/mA, "
            f"n = {values['slope_factor']:.3f}, muCox = {values['mu_cox'] * 1e6:.1f} uA/V^2"
        )
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
