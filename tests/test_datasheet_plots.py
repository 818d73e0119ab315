import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots  # noqa: E402
from measure import MeasureError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def test_worst_corner_is_the_least_sndr_in_both_orders(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "sndr,tt,60.6,dB,model\nsndr,ss,60.8,dB,model\nsndr,ff,60.5,dB,model\nsettle,ss,44.5,ns,extracted\n")
    assert datasheet_plots.worst_corner(values, "sndr") == "ff"
    values.write_text(HEADER + "sndr,ff,60.9,dB,model\nsndr,tt,59.1,dB,model\nsndr,ss,60.8,dB,model\n")
    assert datasheet_plots.worst_corner(values, "sndr") == "tt"


def test_worst_corner_needs_a_figure(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(HEADER + "sndr,tt,,dB,model\nsettle,ss,44.5,ns,extracted\n")
    with pytest.raises(MeasureError, match="no figure for sndr"):
        datasheet_plots.worst_corner(values, "sndr")
    values.write_text(HEADER + "sndr,tt,abc,dB,model\n")
    with pytest.raises(ValueError):
        datasheet_plots.worst_corner(values, "sndr")
