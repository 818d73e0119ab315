import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import overstress_pairs  # noqa: E402

INVERTER = """\
.subckt inv in out vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
.ends inv
"""

DECK = """\
title
xi a y vdd 0 inv
.control
{saves[0]}
{saves[1]}
tran 1n 10n
{pairs[0]}
{pairs[1]}
.endc
.end
""".format(saves=overstress_pairs.SAVES, pairs=overstress_pairs.PAIRS)


def pairs_of(deck, netlist):
    subcircuits = overstress_pairs.parse_netlist(netlist)
    instances = overstress_pairs.top_instances(deck, subcircuits)
    return overstress_pairs.pairs(overstress_pairs.collect(subcircuits, instances))


def test_committed_deck_is_fresh():
    assert overstress_pairs.main(["--check"]) == 0


def test_committed_kickback_deck_is_fresh():
    netlists = [str(ROOT / "spice" / name) for name in ("subadc.sp", "comparator.sp", "comparator_phases.sp", "ladder.sp")]
    assert overstress_pairs.main(["--check", "--deck", str(ROOT / "benches" / "kickback.sp")] + netlists) == 0


def test_mos_line_is_read_as_a_device():
    netlist = """\
.subckt inv in out vdd vss
mn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
mp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends inv
"""
    as_mos = pairs_of(DECK, netlist)
    as_instances = pairs_of(DECK, INVERTER)
    assert [(group, [(label.replace(".m", ".x"), a, b) for label, a, b in items]) for group, items in as_mos] == as_instances


@pytest.mark.parametrize("line", ["Mn y a vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15", "Mn y a vss vss nch w=0.5 l=0.15"])
def test_mos_line_with_wrong_nodes_or_model_fails(line):
    netlist = f".subckt inv a y vdd vss\n{line}\n.ends inv\n"
    with pytest.raises(overstress_pairs.PairsError, match="four-node MOS"):
        overstress_pairs.generate(DECK, [("inv.sp", netlist)])


def test_inverter_gives_each_pair_once():
    groups = pairs_of(DECK, INVERTER)
    assert groups == [
        (
            "xi (inv)",
            [
                ("xi.xn:gs", "a", "0"),
                ("xi.xn:gd", "a", "y"),
                ("xi.xn:ds", "y", "0"),
                ("xi.xp:gs", "a", "vdd"),
                ("xi.xp:ds", "y", "vdd"),
            ],
        )
    ]


def test_inverter_block_in_the_deck():
    text = overstress_pairs.generate(DECK, [("inv.sp", INVERTER)])
    lines = text.splitlines()
    assert "save v(a) v(vdd) v(y)" in lines
    assert "let peaks = 0*vector(5) - 1" in lines
    assert "let peaks[0] = peak(v(a), 0)" in lines
    assert "let peaks[4] = peak(v(y), v(vdd))" in lines
    assert overstress_pairs.generate(text, [("inv.sp", INVERTER)]) == text


def test_nested_blocks_are_flattened():
    netlist = INVERTER + """\
.subckt buf in out vdd vss
x1 in mid vdd vss inv
x2 mid out vdd vss inv
.ends buf
"""
    deck = DECK.replace("xi a y vdd 0 inv", "xb a y vdd 0 buf")
    labels = [label for _, items in pairs_of(deck, netlist) for label, _, _ in items]
    assert labels[:5] == ["xb.x1.xn:gs", "xb.x1.xn:gd", "xb.x1.xn:ds", "xb.x1.xp:gs", "xb.x1.xp:ds"]
    # x2's gate-source pairs repeat x1's drain pairs
    assert labels[5:] == ["xb.x2.xn:gd", "xb.x2.xn:ds", "xb.x2.xp:ds"]


@pytest.mark.parametrize(
    "line",
    [
        "xp out in vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15",
        "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} 0.15",
        "xp out in vdd vdd sky130_fd_pr__pfet_01v9_typo w={wp} l=0.15",
        "mp out in vdd vdd pfet w=0.84 l=0.15",
    ],
)
def test_garbled_device_line_fails(line):
    netlist = INVERTER.replace("xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15", line)
    with pytest.raises(overstress_pairs.PairsError):
        overstress_pairs.generate(DECK, [("inv.sp", netlist)])


def test_missing_markers_fail():
    deck = DECK.replace(overstress_pairs.PAIRS[1] + "\n", "")
    with pytest.raises(overstress_pairs.PairsError):
        overstress_pairs.generate(deck, [("inv.sp", INVERTER)])


def test_command_line_reports_a_garbled_netlist(tmp_path, capsys):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK)
    netlist = tmp_path / "inv.sp"
    netlist.write_text(INVERTER.replace(" vss vss sky130_fd_pr__nfet_01v8", " vss sky130_fd_pr__nfet_01v8"))
    assert overstress_pairs.main(["--deck", str(deck), str(netlist)]) == 1
    assert "xn has 3 nodes" in capsys.readouterr().err
    assert deck.read_text() == DECK
