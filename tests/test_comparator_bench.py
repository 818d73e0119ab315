import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "comparator.sp"
INSTANCE = re.compile(r"^X(([pn])\d) vdd 0 \S+ \S+ \S+ \S+ (q_\S+) .* comparator$", re.MULTILINE)
GENERATOR = re.compile(r"^Xph[pn] vdd 0 clk .* comparator_phases$", re.MULTILINE)


def decision_ns(run_ngspice, tau_ns):
    """The bench's stimulus and measurement around comparators replaced by an RC of known time constant."""
    text = BENCH.read_text()

    def stand_in(match):
        name, sign, output = match.groups()
        level = "u(v(clk) - 0.9)" if sign == "p" else "(1 - u(v(clk) - 0.9))"
        if tau_ns is None:
            return f"b{name} {output} 0 v = 0"
        return f"b{name} raw_{name} 0 v = v(vdd) * {level}\nr{name} raw_{name} {output} 1k\nc{name} {output} 0 {tau_ns}p"

    text, count = INSTANCE.subn(stand_in, text)
    assert count == 12
    text, count = GENERATOR.subn("", text)
    assert count == 2
    title, body = text.split("\n", 1)
    output = run_ngspice(title + "\n.param vdd=1.8\n" + body)
    match = re.search(r"^decision_ns = (\S+)", output, re.MULTILINE)
    return float(match.group(1)) if match else None


def test_decision_time_of_a_known_delay(run_ngspice):
    # 1 kOhm and 1 pF reach half swing in ln 2 ns after the clock's half-swing point
    assert decision_ns(run_ngspice, 1) == pytest.approx(0.693, abs=0.03)
    assert decision_ns(run_ngspice, 2) == pytest.approx(1.386, abs=0.05)


def test_no_decision_gives_no_figure(run_ngspice):
    assert decision_ns(run_ngspice, None) is None
