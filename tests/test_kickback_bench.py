import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "kickback.sp"
COMPARATOR = ROOT / "spice" / "comparator.sp"
PHASES = ROOT / "spice" / "comparator_phases.sp"
PHASE_NETS = "reset_on ref_on ref_onb sense senseb bottom_off hold track fire"
INSTANCE = "Xsub vdd 0 clk vinp vinn vrefp vrefn t1 t2 t3 t4 t5 t6 subadc"
INCLUDE = ".include $ROOT/spice/subadc.sp"
TAPS = {3: 0.60, 5: 0.70, 7: 0.80, 9: 0.90, 11: 1.00, 13: 1.10}
PAIRS = {1: (3, 13), 2: (5, 11), 3: (7, 9), 4: (9, 7), 5: (11, 5), 6: (13, 3)}

# The stand-in reference switches open on an RC of 1 ns after the clock's
# half-supply crossing, so ref_on reaches 10% of the supply 2.30 ns after it.
# Clock edges cross half supply at 93.1 ns and every 100 ns after.
WINDOW_NS = 2.303
EDGES_NS = [93.1, 193.1, 293.1, 393.1, 493.1]


def skeleton(name, text, driven, tied=()):
    """A subcircuit with the ports and inner nodes of one in spice/, each inner node and each tied port on 1 MOhm to vss."""
    match = re.search(rf"^\.subckt {name} (.*?)\n(.*?)^\.ends", text, re.DOTALL | re.MULTILINE)
    ports = match.group(1).split()
    nodes, lines = [], []
    for line in match.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Mm":
            terminals = fields[1:4]
        elif fields[0][0] in "Xx" and fields[-1].startswith("comparator"):
            lines.append(line)
            terminals = fields[1:-1]
        else:
            terminals = fields[1:3]
        nodes += [node for node in terminals if node not in ports and node not in nodes]
    nodes += [node for node in tied if node not in nodes]
    lines += [f"rstand_{node} {node} vss 1meg" for node in nodes if node not in driven]
    return f".subckt {name} {' '.join(ports)}\n" + "\n".join(lines + list(driven.values())) + f"\n.ends {name}\n"


def stand_in(kicks, stress=None, drop_tap=None):
    """Sub-ADC stand-in: behavioural taps with known kicks, and comparators and phases made of their bare nodes."""
    phases = {
        "ref_raw": "bref_raw ref_raw vss v = v(vdd) * (1 - u(v(clk) - v(vdd)/2))",
        "ref_on": "rref ref_raw ref_on 1k\ncref ref_on vss 1p",
        "ref_onb": "bref_onb ref_onb vss v = v(vdd) - v(ref_on)",
    }
    comparator = {}
    if stress is not None:
        # only in the comparator whose refp is tap 13, for one nanosecond
        node, volts = stress
        comparator[node] = f"bstress {node} vss v = {volts} * u(v(refp) - 1.05) * u(time - 250n) * u(251n - time)"
    lines = [".subckt subadc vdd vss clk vinp vinn vrefp vrefn t1 t2 t3 t4 t5 t6"]
    for tap, level in TAPS.items():
        if tap == drop_tap:
            continue
        points = ["0 0"]
        for kick_tap, start_ns, stop_ns, millivolts in sorted(kicks, key=lambda kick: kick[1]):
            if kick_tap == tap:
                points += [f"{start_ns - 0.1}n 0", f"{start_ns}n {millivolts}m", f"{stop_ns}n {millivolts}m", f"{stop_ns + 0.1}n 0"]
        lines.append(f"vkick{tap} kick{tap} vss pwl({' '.join(points)})")
        lines.append(f"btap{tap} tap{tap} vss v = {level} + v(kick{tap})")
    lines.append(f"Xph vdd vss clk {PHASE_NETS} comparator_phases")
    for k, (positive, negative) in PAIRS.items():
        lines.append(f"Xc{k} vdd vss vinp vinn tap{positive} tap{negative} t{k} {PHASE_NETS} comparator")
    lines.append(".ends subadc")
    return (
        "\n".join(lines)
        + "\n"
        + skeleton("comparator_phases", PHASES.read_text(), phases, tied=PHASE_NETS.split())
        + skeleton("comparator", COMPARATOR.read_text(), comparator)
        + skeleton("comparator_boot", COMPARATOR.read_text(), {})
    )


def run(run_ngspice, kicks, stress=None, drop_tap=None, clock=True, unsaved=None):
    text = BENCH.read_text()
    if unsaved is not None:
        # leave one node out of the generated saves, as a deck that lost a line would
        begin, end = text.index("* begin generated saves"), text.index("* end generated saves")
        block = text[begin:end]
        assert f" {unsaved} " in block + " "
        text = text[:begin] + re.sub(rf" {re.escape(unsaved)}(?= |$)", "", block, flags=re.MULTILINE) + text[end:]
    assert INSTANCE in text and INCLUDE in text
    text = text.replace(INCLUDE, stand_in(kicks, stress, drop_tap))
    if not clock:
        text, count = re.subn(r"^Vclk clk_source 0 .*$", "Vclk clk_source 0 0", text, flags=re.MULTILINE)
        assert count == 1
    title, body = text.split("\n", 1)
    output = run_ngspice(title + "\n.param vdd=1.8\n" + body)
    return output, {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)", output, re.MULTILINE)}


def test_kick_inside_a_window_is_measured(run_ngspice):
    edge = EDGES_NS[1]
    output, figures = run(run_ngspice, [(5, edge + 1.0, edge + 1.5, 3.0)])
    assert figures["tap_disturbance_mv"] == pytest.approx(3.0, abs=0.15), output[-3000:]
    assert figures["tap5_disturbance_mv"] == pytest.approx(3.0, abs=0.15)
    assert figures["tap9_disturbance_mv"] == pytest.approx(0.0, abs=0.05)


def test_worst_tap_in_both_orders_and_signs(run_ngspice):
    first = [(5, EDGES_NS[1] + 1.0, EDGES_NS[1] + 1.5, 2.0), (11, EDGES_NS[2] + 0.5, EDGES_NS[2] + 1.0, -3.0)]
    second = [(5, EDGES_NS[1] + 1.0, EDGES_NS[1] + 1.5, -3.0), (11, EDGES_NS[2] + 0.5, EDGES_NS[2] + 1.0, 2.0)]
    for kicks in (first, second):
        output, figures = run(run_ngspice, kicks)
        assert figures["tap_disturbance_mv"] == pytest.approx(3.0, abs=0.15), output[-3000:]


def test_kicks_outside_the_windows_are_not_counted(run_ngspice):
    last = EDGES_NS[3]
    kicks = [
        (9, last + WINDOW_NS + 0.3, last + WINDOW_NS + 1.3, 10.0),
        (9, last - 2.0, last - 0.5, 10.0),
        (3, EDGES_NS[0] + 1.0, EDGES_NS[0] + 1.5, 1.0),
    ]
    output, figures = run(run_ngspice, kicks)
    assert figures["tap_disturbance_mv"] == pytest.approx(1.0, abs=0.1), output[-3000:]
    assert figures["tap9_disturbance_mv"] == pytest.approx(0.0, abs=0.05)


def test_overstress_finds_a_known_peak(run_ngspice):
    output, figures = run(run_ngspice, [], stress=("topp", 2.3))
    assert figures["comparator_overstress_v"] == pytest.approx(2.3, abs=0.01), output[-3000:]
    output, figures = run(run_ngspice, [])
    assert figures["comparator_overstress_v"] == pytest.approx(1.8, abs=0.01), output[-3000:]


def test_no_clock_edge_gives_no_figure(run_ngspice):
    output, figures = run(run_ngspice, [], clock=False)
    assert "tap_disturbance_mv" not in figures, output[-3000:]


def test_missing_tap_gives_no_figure(run_ngspice):
    output, figures = run(run_ngspice, [(5, EDGES_NS[1] + 1.0, EDGES_NS[1] + 1.5, 3.0)], drop_tap=13)
    assert "tap_disturbance_mv" not in figures, output[-3000:]
    assert "tap13_disturbance_mv" not in figures


def test_unmeasured_pair_gives_no_overstress_figure(run_ngspice):
    output, figures = run(run_ngspice, [], unsaved="v(xsub.xc1.topp)")
    assert "comparator_overstress_v" not in figures, output[-3000:]
    assert "tap_disturbance_mv" in figures
