import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import budget  # noqa: E402

CASES = ROOT / "tests" / "cases" / "budget"


def test_ktc_constant_from_16kt_at_400k():
    assert budget.ktc_constant_pf(400.0) == pytest.approx(2.65e-7, rel=0.01)
    # half the noise factor must not pass
    assert budget.ktc_constant_pf(400.0, noise_factor=8.0) != pytest.approx(2.65e-7, rel=0.01)


def test_cs_bound_known_case():
    # 1.7 V, Veff 0.1 V: 2.6508e-7 (1024/1.3)^2 = 0.1645 pF
    assert budget.cs_total_min_pf(10, 1.7, 0.1) == pytest.approx(0.16447, rel=1e-3)
    assert budget.cs_total_min_pf(10, 1.7, 0.5) == math.inf


def test_slewing_condition_both_sides():
    # boundary at Veff = 2 Vsig beta = 0.26 V
    assert budget.slewing(0.25, 0.65, 0.2) is True
    assert budget.slewing(0.27, 0.65, 0.2) is False


def test_veff_prime_limits():
    # strong inversion: V'eff tends to Veff; weak inversion: to 2 n UT
    thermal = budget.BOLTZMANN * 300.0 / budget.CHARGE
    assert float(budget.veff_prime(1.0, 1.5, 300.0)) == pytest.approx(1.0, rel=0.01)
    assert float(budget.veff_prime(-0.5, 1.5, 300.0)) == pytest.approx(2 * 1.5 * thermal, rel=0.01)


def test_settling_known_case():
    stage = {"cf_pf": 0.25, "cs_total_pf": 1.0, "load_pf": 0.25, "band_limit_pf": 0.0, "gain": 4, "vsig": 0.65, "bits": 10}
    coefficients = {"alpha_pi": 0.0, "alpha_po": 0.0}
    point = budget.settling_point(0.6, 100e-6, stage, coefficients, 1.5, 300.0, 1.0)
    # no parasitics: beta = 0.25, Ceff = 0.25 + 0.25 * 0.75 = 0.4375 pF
    assert point.beta == pytest.approx(0.25)
    assert point.ceff == pytest.approx(0.4375e-12)
    tau = point.ceff / (point.gm * point.beta)
    assert point.tset1 == pytest.approx(tau * math.log(1024.0))
    # V'eff 0.6 V against 2 Vsig beta = 0.325 V: no slewing
    assert point.slews is False
    assert point.tset2 == pytest.approx(point.tset1)


def test_settling_with_slewing_adds_slew_time():
    stage = {"cf_pf": 0.25, "cs_total_pf": 1.0, "load_pf": 0.25, "band_limit_pf": 0.0, "gain": 4, "vsig": 0.65, "bits": 10}
    coefficients = {"alpha_pi": 0.0, "alpha_po": 0.0}
    point = budget.settling_point(0.1, 100e-6, stage, coefficients, 1.5, 300.0, 1.0)
    ratio = point.veff_prime / (2 * 0.65 * 0.25)
    assert point.slews is True
    assert point.tslew == pytest.approx(point.ceff * 0.65 / 100e-6 * (1 - ratio))
    assert point.tset2 == pytest.approx(point.tslew + point.tsns)


def test_missing_design_rejected():
    with pytest.raises(budget.BudgetError, match="not found"):
        budget.load_design(CASES / "no_such_file.toml")


def test_garbled_design_rejected():
    with pytest.raises(budget.BudgetError, match="not valid TOML"):
        budget.load_design(CASES / "garbled.toml")


def test_missing_key_rejected():
    with pytest.raises(budget.BudgetError, match="load_pf"):
        budget.load_design(CASES / "missing_key.toml")


def test_text_value_rejected():
    with pytest.raises(budget.BudgetError, match="vsig"):
        budget.load_design(CASES / "text_value.toml")


def test_garbled_coefficients_rejected():
    with pytest.raises(budget.BudgetError, match="unreadable"):
        budget.load_coefficients(CASES / "garbled.json", "ss")
    with pytest.raises(budget.BudgetError, match="unreadable"):
        budget.load_coefficients(CASES / "coefficients.json", "tt")


def test_command_line_fails_on_missing_input(capsys):
    assert budget.main(["--design", str(CASES / "no_such_file.toml")]) == 2
    assert "not found" in capsys.readouterr().err


def test_design_point_within_power_and_swing(tmp_path):
    design = budget.load_design(ROOT / "model" / "budget.toml")
    coefficients = budget.load_coefficients(CASES / "coefficients.json", "ss")
    point = budget.best(budget.sweep(design, coefficients))
    assert point.total_current <= design["opamp"]["max_current_ma"] * 1e-3 * (1 + 1e-9)
    assert design["corner"]["vdd"] - 4 * point.veff >= design["opamp"]["output_swing"]
