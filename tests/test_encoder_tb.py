import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import encoder_tb  # noqa: E402
from encoder_tb import BenchError  # noqa: E402

GOOD = "conversions = 192\nchecks = 384\nfailures = 3\n"


def test_failures_are_read():
    assert encoder_tb.checked_failures(GOOD) == 3
    assert encoder_tb.checked_failures(GOOD.replace("failures = 3", "failures = 0")) == 0


@pytest.mark.parametrize(
    "text, message",
    [
        (GOOD.replace("conversions = 192", "conversions = 10").replace("checks = 384", "checks = 20"), "only 10"),
        (GOOD.replace("checks = 384", "checks = 383"), "383 checks"),
        (GOOD.replace("failures = 3\n", ""), "no failures"),
        (GOOD.replace("failures = 3", "failures = x"), "not a count"),
        (GOOD + "failures = 0\n", "twice"),
        ("", "no conversions"),
    ],
)
def test_short_missing_or_garbled_output_fails(text, message):
    with pytest.raises(BenchError, match=message):
        encoder_tb.checked_failures(text)


def test_reset_count_is_read_and_required():
    assert encoder_tb.reset_unknown("reset_unknown_outputs = 6\n") == 6
    with pytest.raises(BenchError, match="no reset_unknown_outputs"):
        encoder_tb.reset_unknown("in reset: sel 000111, code xxx\n")


def rtl_with(tmp_path, old, new):
    text = encoder_tb.RTL.read_text()
    assert old in text
    path = tmp_path / "encoder.sv"
    path.write_text(text.replace(old, new))
    return path


def test_reset_test_counts_a_register_without_reset(tmp_path):
    source = rtl_with(tmp_path, "always_ff @(posedge clk or negedge rst_n) begin\n    if (!rst_n) begin", "always_ff @(posedge clk) begin\n    if (1'b0) begin")
    output = encoder_tb.simulate(tmp_path, "reset", [encoder_tb.RESET, source], [])
    # code stays unknown in reset and after release, three bits each time
    assert encoder_tb.reset_unknown(output) == 6


def test_checked_bench_catches_a_bubble_term(tmp_path):
    source = rtl_with(tmp_path, "| (padded[k-1] & padded[k+1]);", "| (padded[k-1] & padded[k]);")
    output = encoder_tb.simulate(tmp_path, "checked", [encoder_tb.CHECKED, encoder_tb.MODEL, source], [])
    assert encoder_tb.checked_failures(output) > 0
    output = encoder_tb.simulate(tmp_path, "clean", [encoder_tb.CHECKED, encoder_tb.MODEL, encoder_tb.RTL], [])
    assert encoder_tb.checked_failures(output) == 0


def test_missing_pdk_root_stops_the_bench(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError, match="PDK_ROOT"):
        encoder_tb.views()
