"""The netlist edits of benches/sizing/strip_parasitics.py and its pick of the slowest decision."""

import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "sizing" / "strip_parasitics.py"

NETLIST = """* comparator, extracted by Magic
.subckt comparator inp inn outp outn clk en ibias vdd vss
X0 latch_p__a_1t0 latch_n vss__label8xt1 vss sg13_hv_nmos w=1u l=0.9u
X1 latch_n__a_2t0 latch_p__a_1t1 vss__label8xt2 vss sg13_hv_nmos w=1u l=0.9u
X2 drain_p__a_3t0 preamp_p__a_4t0 latch_source__a_5t0 vdd sg13_hv_pmos w=2u l=1u
X3 drain_n preamp_n latch_source vdd sg13_hv_pmos w=2u l=1u
X4 preamp_p inp tail_p__a_6t0 vdd sg13_hv_pmos w=3u l=0.5u
X5 preamp_n__a_7t0 inn__label1xt0 tail_p vdd sg13_hv_pmos w=3u l=0.5u
X6 fold_p__a_8t0 inp tail_n__a_9t0 vss sg13_hv_nmos w=0.5u l=0.45u
X7 fold_n inn tail_n vss sg13_hv_nmos w=0.5u l=0.45u
X8 clkb__a_10t0 clk__label4xt0 vss vss sg13_hv_nmos w=1u l=0.45u
X9 inverted_p__a_11t0 latch_p vdd vdd sg13_hv_pmos w=1u l=0.4u
X10 outp__label2xt0 inverted_p vss vss sg13_hv_nmos w=1u l=0.45u
X11 inverted_n latch_n__a_2t1 vss vss sg13_hv_nmos w=0.5u l=0.45u
X12 outn inverted_n__a_12t0 vss vss sg13_hv_nmos w=1u l=0.45u
Rw0 latch_p latch_p__a_1t0 20.5
Rw1 latch_p__a_1t0 latch_p__a_1t1 11
Rw2 latch_n latch_n__a_2t0 30
Rw3 drain_p drain_p__a_3t0 40
Rw4 preamp_p preamp_p__a_4t0 50
Rw5 latch_source latch_source__a_5t0 60
Rw6 tail_p tail_p__a_6t0 70
Rw7 inn inn__label1xt0 80
Rw8 fold_p fold_p__a_8t0 90
Rw9 tail_n tail_n__a_9t0 100
Rw10 clk clk__label4xt0 110
Rw11 clkb clkb__a_10t0 120
Rw12 inverted_p inverted_p__a_11t0 130
Rw13 outp outp__label2xt0 140
Rw14 inverted_n inverted_n__a_12t0 150
Rw15 vss vss__label8xt1 1.5
Cw0 latch_p__a_1t0 latch_n__a_2t0 3e-15
Cw1 latch_p__a_1t1 vss 4e-15
Cw2 drain_p__a_3t0 vdd 1f
Cw3 preamp_p__a_4t0 fold_n 2e-15
Cw4 clkb__a_10t0 vss 1.5e-15
Cw5 inn__label1xt0 vss 2.5e-15
Cw6 vdd vss 9e-15
.ends comparator
"""

# per group: the Rw lines shorted and the Cw lines removed
def line_number(text):
    return NETLIST.splitlines().index(text) + 1


STRIPPED = {
    "latch": ({"Rw0", "Rw1", "Rw2"}, {"Cw0", "Cw1"}),
    "drain": ({"Rw3"}, {"Cw2"}),
    "preamp": ({"Rw4"}, {"Cw3"}),
    "fold": ({"Rw8"}, {"Cw3"}),
    "tail": ({"Rw5", "Rw6", "Rw9"}, set()),
    "input": ({"Rw7"}, {"Cw5"}),
    "clock": ({"Rw10", "Rw11"}, {"Cw4"}),
    "outputs": ({"Rw12", "Rw13", "Rw14"}, set()),
}


@pytest.fixture(scope="module")
def script():
    spec = importlib.util.spec_from_file_location("strip_parasitics_under_test", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def names(lines, prefix):
    return {line.name for line in lines if line.name.startswith(prefix)}


def nodes(lines):
    return {node for line in lines for node in line.nodes}


# reading

def test_the_netlist_reads(script):
    lines = script.parse(NETLIST)
    assert len(names(lines, "X")) == 13
    assert len(names(lines, "Rw")) == 16
    wires = {line.name: line.value for line in lines if line.kind == "wire"}
    assert wires["Cw2"] == pytest.approx(1e-15)
    assert wires["Rw0"] == pytest.approx(20.5)


@pytest.mark.parametrize("line", [
    "Rw16 latch_p latch_p__a_1t2",
    "Rw16 latch_p latch_p__a_1t2 ohms",
    "Rw16 latch_p latch_p__a_1t2 -3",
    "Rw16 latch_p latch_n 5",
    "Cw7 latch_p vss 1e-15 m=2",
    "M1 a b c d nmos",
    "X13 latch_p sg13_hv_nmos",
    "X13 latch_p latch_n vss vss sg13_hv_nmos w=1u 0.9u",
    ".include other.spice",
])
def test_a_garbled_line_fails_naming_it(script, line):
    text = NETLIST.replace("Cw6 vdd vss 9e-15", "Cw6 vdd vss 9e-15\n" + line)
    number = line_number("Cw6 vdd vss 9e-15") + 1
    with pytest.raises(script.NetlistError, match=f"line {number}: .*" + re.escape(line.split()[0])):
        script.parse(text)


def test_a_netlist_without_its_ends_fails(script):
    with pytest.raises(script.NetlistError, match="no .subckt comparator closed"):
        script.parse(NETLIST.replace(".ends comparator\n", ""))


def test_a_line_after_its_ends_fails(script):
    number = line_number(".ends comparator") + 1
    with pytest.raises(script.NetlistError, match=f"line {number}: a line after .ends"):
        script.parse(NETLIST + "Rw16 vss vss__label8xt2 1\n")


def test_a_garbled_line_exits_1(script, tmp_path, capsys):
    path = tmp_path / "comparator_rc.spice"
    path.write_text(NETLIST.replace("Rw4 preamp_p preamp_p__a_4t0 50", "Rw4 preamp_p preamp_p__a_4t0"))
    assert script.main([str(path), "--schematic", str(path), "--folder", str(tmp_path / "runs")]) == 1
    assert f"line {line_number('Rw4 preamp_p preamp_p__a_4t0 50')}:" in capsys.readouterr().out


# stripping

@pytest.mark.parametrize("group", sorted(STRIPPED))
def test_a_group_loses_its_wiring_alone(script, group):
    lines = script.parse(NETLIST)
    stripped = script.strip(lines, script.GROUPS[group])
    resistors, capacitors = STRIPPED[group]
    assert names(lines, "Rw") - names(stripped, "Rw") == resistors
    assert names(lines, "Cw") - names(stripped, "Cw") == capacitors
    assert names(stripped, "X") == names(lines, "X")
    left = {node for node in nodes(stripped) if script.net(node) in script.GROUPS[group]}
    assert left == set(script.GROUPS[group]) & nodes(lines)
    script.parse(script.text(stripped))


def test_merged_nodes_reach_the_devices(script):
    stripped = script.strip(script.parse(NETLIST), script.GROUPS["latch"])
    devices = {line.name: line.text for line in stripped if line.kind == "device"}
    assert devices["X0"] == "X0 latch_p latch_n vss__label8xt1 vss sg13_hv_nmos w=1u l=0.9u"
    assert devices["X11"] == "X11 inverted_n latch_n vss vss sg13_hv_nmos w=0.5u l=0.45u"
    assert devices["X2"].startswith("X2 drain_p__a_3t0 ")


def test_all_groups_leave_only_the_rails_wiring(script):
    stripped = script.strip(script.parse(NETLIST), script.GROUPS["all"])
    assert names(stripped, "Rw") == {"Rw15"}
    assert names(stripped, "Cw") == {"Cw6"}


def test_an_unknown_net_fails(script):
    with pytest.raises(script.NetlistError, match="no net latch_q"):
        script.strip(script.parse(NETLIST), ("latch_p", "latch_q"))


def test_a_group_net_missing_from_the_netlist_fails(script):
    text = NETLIST.replace("outp__label2xt0", "vss").replace("Rw13 outp vss 140\n", "")
    lines = script.parse(text)
    with pytest.raises(script.NetlistError, match="no net outp"):
        script.strip(lines, script.GROUPS["outputs"])


# scaling

def test_scale_multiplies_both_kinds(script):
    lines = script.parse(NETLIST)
    scaled = script.scale(lines, 2.0, 1.5)
    before = {line.name: line.value for line in lines if line.kind == "wire"}
    after = {line.name: line.value for line in script.parse(script.text(scaled)) if line.kind == "wire"}
    assert after["Rw0"] == pytest.approx(41.0)
    assert after["Cw2"] == pytest.approx(1.5e-15)
    for name, value in before.items():
        assert after[name] == pytest.approx(value * (2.0 if name.startswith("R") else 1.5))
    assert [line.text for line in scaled if line.kind == "device"] == [line.text for line in lines
                                                                       if line.kind == "device"]


def test_a_scale_that_is_not_positive_exits_1(script, tmp_path):
    path = tmp_path / "comparator_rc.spice"
    path.write_text(NETLIST)
    assert script.main([str(path), "--scale", "2", "0", "--folder", str(tmp_path / "runs")]) == 1


# readings of a run

def figures(offset_mv=0.5, loser_v=0.01):
    return {"preamp_trip_mv": 0.1, "trip_mv": 0.1 + offset_mv, "delay_above_ns": 4.0, "loser_above": 0.02,
            "delay_below_ns": 4.2, "loser_below": loser_v}


def test_a_run_reads(script):
    assert script.readings(figures(), 2.7, "case") == ({"above": 4.0, "below": 4.2}, pytest.approx(0.5))


@pytest.mark.parametrize("sign", [1, -1])
def test_a_trip_point_at_an_end_of_the_search_fails(script, sign):
    end_mv = (script.SPAN_V - 2 * script.SPAN_V / 2 ** script.HALVINGS) * 1e3
    script.readings(figures(sign * (end_mv - 0.01)), 2.7, "case")
    with pytest.raises(script.sizing.RunError, match="at an end of the search"):
        script.readings(figures(sign * (end_mv + 0.01)), 2.7, "case")


def test_a_losing_output_past_half_the_supply_fails(script):
    script.readings(figures(loser_v=1.349), 2.7, "case")
    with pytest.raises(script.sizing.RunError, match="losing output crossed vdd/2 below"):
        script.readings(figures(loser_v=1.351), 2.7, "case")


def test_a_missing_decision_fails(script):
    found = figures()
    del found["delay_below_ns"]
    with pytest.raises(script.sizing.RunError, match="no decision below"):
        script.readings(found, 2.7, "case")


# the worst pick

@pytest.mark.parametrize("first, second", [(3.1, 3.4), (3.4, 3.1)])
def test_the_slowest_side_is_picked(script, first, second):
    assert script.slowest({0.85: {"above": first, "below": second}})[0] == 3.4


@pytest.mark.parametrize("first, second", [(2.0, 5.5), (5.5, 2.0)])
def test_the_slowest_common_mode_is_picked(script, first, second):
    results = {0.85: {"above": first, "below": 1.0}, 1.0: {"above": 1.0, "below": second}}
    delay, cm, side = script.slowest(results)
    assert delay == 5.5
    assert (cm, side) == ((0.85, "above") if first > second else (1.0, "below"))


@pytest.mark.parametrize("first, second", [(-2.3, 1.1), (1.1, -2.3)])
def test_the_farthest_offset_keeps_its_sign(script, first, second):
    assert script.farthest({0.85: first, 1.0: second}) == -2.3


# imbalance

def test_the_capacitor_goes_inside_the_subckt(script):
    lines = script.imbalance(script.parse(NETLIST), ("drain_p", "preamp_n"), 1e-16)
    written = script.text(lines).splitlines()
    assert written[-2:] == ["Cw_imbalance drain_p preamp_n 1e-16", ".ends comparator"]
    read = script.parse(script.text(lines))
    added = [line for line in read if line.name == "Cw_imbalance"]
    assert [(line.nodes, line.value) for line in added] == [(("drain_p", "preamp_n"), pytest.approx(1e-16))]
    assert [line.text for line in read if line.name != "Cw_imbalance"] == NETLIST.splitlines()


def test_every_entry_names_two_nets_of_the_comparator(script):
    path = ROOT / "cells" / "comparator_sizes.py"
    spec = importlib.util.spec_from_file_location("comparator_sizes_under_test", path)
    sizes = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(sizes)
    known = set(sizes.PORTS) | set(sizes.INNER)
    for first, second in script.IMBALANCES:
        assert first.endswith("p") and first != second
        assert {first, second} <= known
    assert len(set(map(frozenset, script.IMBALANCES))) == len(script.IMBALANCES)


@pytest.mark.parametrize("pair", [("latch_q", "vss"), ("drain_p", "preamp_q")])
def test_an_unknown_net_of_an_entry_fails(script, pair):
    with pytest.raises(script.NetlistError, match="no node .*_q"):
        script.imbalance(script.parse(NETLIST), pair, 1e-16)


def test_a_net_known_only_by_its_suffixed_nodes_fails(script):
    text = NETLIST.replace("Rw3 drain_p drain_p__a_3t0 40\n", "")
    with pytest.raises(script.NetlistError, match="no node drain_p"):
        script.imbalance(script.parse(text), ("drain_p", "vss"), 1e-16)


def test_a_capacitor_to_its_own_net_fails(script):
    with pytest.raises(script.NetlistError, match="to itself"):
        script.imbalance(script.parse(NETLIST), ("latch_p", "latch_p"), 1e-16)


@pytest.mark.parametrize("step", [0.0, -1e-16])
def test_a_step_that_is_not_positive_fails(script, step):
    with pytest.raises(script.NetlistError, match="not positive"):
        script.imbalance(script.parse(NETLIST), ("latch_p", "vss"), step)


@pytest.mark.parametrize("step", ["0", "-1e-16"])
def test_a_step_that_is_not_positive_exits_1(script, tmp_path, capsys, step):
    path = tmp_path / "comparator.spice"
    path.write_text(NETLIST)
    assert script.main(["--imbalance", str(path), f"--step={step}", "--folder", str(tmp_path / "runs")]) == 1
    assert "not positive" in capsys.readouterr().out


def test_a_missing_netlist_exits_1(script, tmp_path):
    assert script.main(["--imbalance", str(tmp_path / "none.spice"), "--folder", str(tmp_path / "runs")]) == 1


def test_a_garbled_line_exits_1_with_imbalance(script, tmp_path, capsys):
    path = tmp_path / "comparator.spice"
    path.write_text(NETLIST.replace("Cw6 vdd vss 9e-15", "Cw6 vdd vss 9e-15 m=2"))
    assert script.main(["--imbalance", str(path), "--folder", str(tmp_path / "runs")]) == 1
    assert f"line {line_number('Cw6 vdd vss 9e-15')}:" in capsys.readouterr().out


def test_imbalance_with_another_netlist_exits_1(script, tmp_path):
    path = tmp_path / "comparator.spice"
    path.write_text(NETLIST)
    assert script.main([str(path), "--imbalance", str(path), "--folder", str(tmp_path / "runs")]) == 1


def test_no_netlist_at_all_exits_1(script, tmp_path):
    assert script.main(["--folder", str(tmp_path / "runs")]) == 1


def test_a_step_without_imbalance_exits_1(script, tmp_path):
    path = tmp_path / "comparator_rc.spice"
    path.write_text(NETLIST)
    assert script.main([str(path), "--step", "1e-16", "--folder", str(tmp_path / "runs")]) == 1


def test_the_sensitivity_keeps_the_sign_of_the_shift(script):
    offsets = {"unchanged": {"tt": -0.05, "ss": 0.02},
               "up": {"tt": 0.25, "ss": 0.02 + 1.5},
               "down": {"tt": -0.05 - 0.4, "ss": 0.02}}
    found = script.sensitivities(offsets, 0.1e-15)
    assert set(found) == {"up", "down"}
    assert found["up"] == {"tt": pytest.approx(3.0), "ss": pytest.approx(15.0)}
    assert found["down"] == {"tt": pytest.approx(-4.0), "ss": pytest.approx(0.0)}


@pytest.mark.parametrize("first, second", [(-43.5, 22.1), (22.1, -43.5)])
def test_the_worst_corner_keeps_its_sign(script, first, second):
    offsets = {"unchanged": {"tt": 0.0, "ss": 0.0}, "entry": {"tt": first / 10, "ss": second / 10}}
    worst = script.farthest(script.sensitivities(offsets, 0.1e-15)["entry"])
    assert worst == pytest.approx(-43.5)


def test_a_shift_under_ten_resolutions_is_shown_under_the_floor(script):
    resolution = script.resolution_mv(script.IMBALANCE_SPAN_V, script.IMBALANCE_HALVINGS)
    floor = 10 * resolution / 0.1
    assert resolution == pytest.approx(64 / 2 ** 15)
    assert script.sensitivity_cell(-floor * 1.01, floor) == f"{-floor * 1.01:+.2f}"
    assert script.sensitivity_cell(floor * 0.99, floor) == f"under {floor:.2f}"
    assert script.sensitivity_cell(-floor * 0.99, floor) == f"under {floor:.2f}"


def test_the_imbalance_table_reads(script, capsys):
    corners = ["tt", "ss"]
    offsets = {"unchanged": {"tt": 0.0, "ss": 0.0}, "latch_p to clkb": {"tt": 5.18, "ss": 2.0},
               "inp to vss": {"tt": 0.001, "ss": -0.001}}
    script.print_imbalance(offsets, 0.1e-15, corners, 0.002)
    out = capsys.readouterr().out
    assert "| latch_p to clkb | +51.80 | +20.00 | +51.80 | 0.019 |" in out
    assert "| inp to vss | under 0.20 | under 0.20 | under 0.20 | over 5.00 |" in out


@pytest.mark.parametrize("sign", [1, -1])
def test_a_trip_point_at_an_end_of_the_imbalance_search_fails(script, sign):
    span, halvings = script.IMBALANCE_SPAN_V, script.IMBALANCE_HALVINGS
    end_mv = (span - 2 * span / 2 ** halvings) * 1e3
    script.readings(figures(sign * (end_mv - 0.001)), 2.7, "case", span, halvings)
    with pytest.raises(script.sizing.RunError, match=r"at an end of the search over \+-32 mV"):
        script.readings(figures(sign * (end_mv + 0.001)), 2.7, "case", span, halvings)


def test_the_deck_spans_and_halves_as_asked(script):
    deck = script.decision_deck(1.0, 3.3, 0.032, 15, 1e-6)
    assert "let low = trip_v - 0.032" in deck and "let high = trip_v + 0.032" in deck
    assert "repeat 15" in deck
    assert ".options method=gear reltol=1e-06" in deck
    assert ".options method=gear reltol=0.0001" in script.decision_deck(1.0, 3.3)
