import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "thresholds.sp"
INSTANCE = "Xsub vdd 0 clk vinp vinn vrefp vrefn t1 t2 t3 t4 t5 t6 subadc"


def run_with_offsets(run_ngspice, offsets_mv):
    """The bench's own sources and bisection around a sub-ADC stand-in with known threshold offsets."""
    text = BENCH.read_text()
    assert INSTANCE in text and ".include $ROOT/spice/subadc.sp" in text
    stand_in = []
    for k, offset in enumerate(offsets_mv, start=1):
        threshold = (2 * k - 7) * 0.8 / 8 + offset * 1e-3
        stand_in.append(f"bt{k} t{k} 0 v = v(vdd) * u(v(vinp) - v(vinn) - ({threshold:.6f}))")
    text = text.replace(INSTANCE, "\n".join(stand_in)).replace(".include $ROOT/spice/subadc.sp", "")
    title, body = text.split("\n", 1)
    output = run_ngspice(title + "\n.param vdd=1.8\n" + body)
    figures = dict(re.findall(r"^(threshold\w*_mv) = (\S+)", output, re.MULTILINE))
    assert "threshold_error_mv" in figures, output[-4000:]
    return {name: float(value) for name, value in figures.items()}


def test_bisection_finds_known_offsets(run_ngspice):
    offsets = [25.0, 0.0, -3.0, 7.5, 0.0, -10.0]
    figures = run_with_offsets(run_ngspice, offsets)
    for k, offset in enumerate(offsets, start=1):
        assert figures[f"threshold{k}_error_mv"] == pytest.approx(offset, abs=0.4)
    assert figures["threshold_error_mv"] == pytest.approx(25.0, abs=0.4)


def test_worst_threshold_in_the_other_order(run_ngspice):
    figures = run_with_offsets(run_ngspice, [-10.0, 0.0, 0.0, 0.0, 0.0, -25.0])
    assert figures["threshold_error_mv"] == pytest.approx(25.0, abs=0.4)
    assert figures["threshold6_error_mv"] == pytest.approx(-25.0, abs=0.4)


def test_search_that_ends_at_its_range_edge_prints_no_figure(run_ngspice):
    text = BENCH.read_text()
    stand_in = []
    for k in range(1, 7):
        # comparator 2 sits 200 mV off, outside the bisection's +-160 mV range
        threshold = (2 * k - 7) * 0.8 / 8 + (0.2 if k == 2 else 0.0)
        stand_in.append(f"bt{k} t{k} 0 v = v(vdd) * u(v(vinp) - v(vinn) - ({threshold:.6f}))")
    text = text.replace(INSTANCE, "\n".join(stand_in)).replace(".include $ROOT/spice/subadc.sp", "")
    title, body = text.split("\n", 1)
    output = run_ngspice(title + "\n.param vdd=1.8\n" + body)
    assert "threshold 2: search ended at the edge" in output, output[-4000:]
    assert not re.search(r"^threshold_error_mv = ", output, re.MULTILINE)
    assert not re.search(r"^threshold2_error_mv = ", output, re.MULTILINE)
    assert re.search(r"^threshold1_error_mv = ", output, re.MULTILINE)
