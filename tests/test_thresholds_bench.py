import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "thresholds.sp"
SUBADC = ROOT / "spice" / "subadc.sp"
INSTANCE = re.compile(r"^X(?:ladder|ph|c\d) .*$\n?", re.MULTILINE)


def comparator_taps(text):
    """Reference taps of each comparator, by instance number."""
    pattern = r"^Xc(\d) vdd \S+ \S+ \S+ (tap\d+) (tap\d+) t\1 .*comparator$"
    return {int(k): (positive, negative) for k, positive, negative in re.findall(pattern, text, re.MULTILINE)}


def run_with_thresholds(run_ngspice, thresholds):
    """The bench's own sources and bisection around comparator stand-ins with known thresholds."""
    text = BENCH.read_text()
    assert comparator_taps(text) == comparator_taps(SUBADC.read_text())
    assert len(comparator_taps(text)) == 6
    # Keep each step 0.05 mV off the bisection's grid of levels. A stand-in
    # decided exactly on one of them chatters, and the transient stalls.
    stand_in = []
    for k, threshold in enumerate(thresholds, start=1):
        stand_in.append(f"bt{k} t{k} 0 v = v(vdd) * u(v(vinp{k}) - v(vinn{k}) - ({threshold + 5e-5:.6f}))")
    text, count = INSTANCE.subn("", text)
    assert count == 8
    title, body = text.split("\n", 1)
    return run_ngspice(title + "\n.param vdd=1.8\n" + "\n".join(stand_in) + "\n" + body)


def figures_with_offsets(run_ngspice, offsets_mv):
    thresholds = [(2 * k - 7) * 0.8 / 8 + offset * 1e-3 for k, offset in enumerate(offsets_mv, start=1)]
    output = run_with_thresholds(run_ngspice, thresholds)
    figures = dict(re.findall(r"^(threshold\w*_mv) = (\S+)", output, re.MULTILINE))
    assert "threshold_error_mv" in figures, output[-4000:]
    return {name: float(value) for name, value in figures.items()}


def test_bisection_finds_known_offsets(run_ngspice):
    offsets = [25.0, 0.0, -3.0, 7.5, 0.0, -10.0]
    figures = figures_with_offsets(run_ngspice, offsets)
    for k, offset in enumerate(offsets, start=1):
        assert figures[f"threshold{k}_error_mv"] == pytest.approx(offset, abs=0.4)
    assert figures["threshold_error_mv"] == pytest.approx(25.0, abs=0.4)


def test_worst_threshold_in_the_other_order(run_ngspice):
    figures = figures_with_offsets(run_ngspice, [-10.0, 0.0, 0.0, 0.0, 0.0, -25.0])
    assert figures["threshold_error_mv"] == pytest.approx(25.0, abs=0.4)
    assert figures["threshold6_error_mv"] == pytest.approx(-25.0, abs=0.4)


def test_search_that_ends_at_its_range_edge_prints_no_figure(run_ngspice):
    # comparator 2 sits 200 mV off, outside the bisection's +-160 mV range
    thresholds = [(2 * k - 7) * 0.8 / 8 + (0.2 if k == 2 else 0.0) for k in range(1, 7)]
    output = run_with_thresholds(run_ngspice, thresholds)
    assert "threshold 2: search ended at the edge" in output, output[-4000:]
    assert not re.search(r"^threshold_error_mv = ", output, re.MULTILINE)
    assert not re.search(r"^threshold2_error_mv = ", output, re.MULTILINE)
    assert re.search(r"^threshold1_error_mv = ", output, re.MULTILINE)
