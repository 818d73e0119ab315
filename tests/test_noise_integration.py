import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "noise" / "rc.sp"


def integrated_noise(run_ngspice, cload):
    output = run_ngspice(DECK.read_text().replace(".param cload=1p", f".param cload={cload}"))
    match = re.search(r"^onoise_10g\s+(\S+)", output, re.MULTILINE)
    assert match, output
    return float(match.group(1))


def test_rc_noise_is_kt_over_c(run_ngspice):
    # 1 pF at 27 C: sqrt(kT/C) = 64.4 uV; the bench integrates 1 kHz to 10 GHz the same way
    expected = math.sqrt(1.380649e-23 * 300.15 / 1e-12)
    assert integrated_noise(run_ngspice, "1p") == pytest.approx(expected, rel=0.02)


def test_rc_noise_follows_capacitance(run_ngspice):
    # twice the capacitance must read 1/sqrt(2) of the noise, not the same figure
    assert integrated_noise(run_ngspice, "2p") == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 2e-12), rel=0.02)
