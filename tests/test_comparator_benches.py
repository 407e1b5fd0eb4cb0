"""The comparator's benches against the cell's table and the configuration, and the hand check
of the noise figure."""

import importlib.util
import math
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


check = load("noise_check", ROOT / "benches" / "noise_check.py")
sizes = load("comparator_sizes", ROOT / "cells" / "comparator_sizes.py")

# each deck and the instances whose bias it sets
DECKS = {
    "noise": {"fine"},
    "offset": {"fine"},
    "comparator_range": {"fine", "coarse"},
    "comparator_cin": {"fine", "coarse", "off"},
    "kickback": {"fine", "coarse"},
    "comparator_power": {"fine", "coarse"},
}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_value(text):
    """A SPICE number such as 1.7u or 0; ValueError for anything else."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def bias_currents(text):
    """[(instance, A)] of a deck: each current source into an ibias net (Ibias is the fine
    instance's, Ibias_NAME that of NAME), and each pair of the lists 'set names' and 'set
    currents'. ValueError for a garbled value, lists of unequal length, or no current at all."""
    found = []
    for name, node, value in re.findall(r"(?m)^Ibias(?:_(\w+))? \S+ (\S+) (\S+)$", text):
        if not node.startswith("ibias"):
            raise ValueError(f"Ibias{'_' + name if name else ''} feeds {node}, not an ibias net")
        found.append((name or "fine", spice_value(value)))
    lists = {key: re.search(rf"(?m)^set {key} = +\((.*)\)$", text) for key in ("names", "currents")}
    if any(lists.values()):
        if not all(lists.values()):
            raise ValueError("set names and set currents come only together")
        names, currents = (lists[key].group(1).split() for key in ("names", "currents"))
        if len(names) != len(currents):
            raise ValueError(f"{len(names)} names and {len(currents)} currents")
        found += [(name, spice_value(value)) for name, value in zip(names, currents)]
    if not found:
        raise ValueError("no bias current")
    return found


def stale(found, table):
    """Messages for each (instance, A) of found that differs from the table, where off is 0 A."""
    expected = {**table, "off": 0.0}
    return [f"{instance}: {current:g} A, the table {expected.get(instance)}" for instance, current in found
            if instance not in expected or not math.isclose(current, expected[instance], rel_tol=1e-9)]


def deck_text(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


# bias currents and ports of the decks

@pytest.mark.parametrize("name", sorted(DECKS))
def test_each_deck_feeds_each_instance_the_bias_current_of_the_cells_table(name):
    found = bias_currents(deck_text(name))
    assert {instance for instance, _ in found} == DECKS[name]
    assert stale(found, sizes.IBIAS) == []


@pytest.mark.parametrize("name", sorted(DECKS))
def test_each_deck_connects_the_ports_in_the_cells_order(name):
    """Each node of a comparator instance is its port's name or a name that begins with it
    (outp_fine), and vss is ground."""
    lines = [line.split() for line in deck_text(name).splitlines() if line.startswith("X")]
    assert lines and all(line[-1] == "comparator" for line in lines)
    for line in lines:
        nodes = line[1:-1]
        assert len(nodes) == len(sizes.PORTS), line
        for port, node in zip(sizes.PORTS, nodes):
            assert node == "0" if port == "vss" else node.startswith(port), (line, port)


def test_the_bias_parser_reads_sources_and_lists():
    text = "Ibias vdd ibias 1.7u\nIbias_coarse vdd_coarse ibias_coarse 600n\nset names = ( fine off )\nset currents = ( 2u 0 )\n"
    assert bias_currents(text) == [("fine", pytest.approx(1.7e-6)), ("coarse", pytest.approx(0.6e-6)),
                                   ("fine", pytest.approx(2e-6)), ("off", 0.0)]


@pytest.mark.parametrize("case, message", [
    ("comparator_deck_no_bias.sp", "no bias current"),
    ("comparator_deck_garbled_bias.sp", "not a SPICE number"),
    ("comparator_deck_unequal_lists.sp", "2 names and 1 currents"),
])
def test_a_deck_without_a_readable_bias_fails(case, message):
    with pytest.raises(ValueError, match=message):
        bias_currents((CASES / case).read_text())


def test_a_current_just_off_the_table_or_of_an_unknown_instance_is_caught():
    table = {"fine": 1.7e-6, "coarse": 0.6e-6}
    assert stale([("fine", 1.7e-6), ("coarse", 0.6e-6), ("off", 0.0)], table) == []
    assert len(stale([("fine", 1.7e-6 * (1 + 1e-8)), ("coarse", 0.6e-6)], table)) == 1
    assert len(stale([("coarse", 0.6e-6 * (1 - 1e-8)), ("fine", 1.7e-6)], table)) == 1
    assert len(stale([("off", 1e-9)], table)) == 1
    assert len(stale([("medium", 1.0e-6)], table)) == 1


# the configuration

def test_the_configuration_runs_every_deck_on_the_extracted_comparator():
    config = tomllib.loads((ROOT / "signoff" / "sar_core.toml").read_text())
    assert "comparator" in config["library"]["cells"]
    assert {"name": "comparator", "parasitics": "rc"} in config["cell"]
    decks = {entry["name"]: entry.get("deck") for entry in config["bench"]}
    for name in DECKS:
        assert decks.get(name) == f"benches/{name}.sp", name


def test_the_range_deck_gives_each_decision_the_budget_of_30_ns():
    text = deck_text("comparator_range")
    windows = re.findall(r"from=([\d.]+)n to=([\d.]+)n", text)
    assert len(windows) == 2
    for start, end in windows:
        assert float(end) - float(start) == pytest.approx(30.0)


# the hand figure

def test_the_hand_figure_of_a_symmetric_preamp():
    """gm of 100 uS in each pMOS half, 10 uS in each nMOS half, 25 uS in each load and 5 uS in
    each fold mirror device: 2 x 4kT x 2/3 x 145 uS / (110 uS)^2 at 27 C, over 1 GHz less 244 Hz."""
    gm = {}
    for side in check.SIDES.values():
        gm.update({side["input"]: 100e-6, side["load"]: 25e-6, side["mirror_out"]: 5e-6,
                   side["mirror_ref"]: 5e-6, side["folded"]: 10e-6})
    density = 2 * 4 * 1.380649e-23 * 300.15 * (2 / 3) * 145e-6 / 110e-6 ** 2
    assert check.hand_vn_mv(gm, 27, 244.140625) == pytest.approx(1e3 * math.sqrt(density * (1e9 - 244.140625)))


def test_a_mirror_gain_scales_the_folded_noise_and_signal():
    gm = {}
    for side in check.SIDES.values():
        gm.update({side["input"]: 100e-6, side["load"]: 25e-6, side["mirror_out"]: 10e-6,
                   side["mirror_ref"]: 5e-6, side["folded"]: 10e-6})
    density = 2 * 4 * 1.380649e-23 * 300.15 * (2 / 3) * (135e-6 + 4 * 15e-6) / 120e-6 ** 2
    assert check.hand_vn_mv(gm, 27, 244.140625) == pytest.approx(1e3 * math.sqrt(density * (1e9 - 244.140625)))


@pytest.mark.parametrize("value", [0.0, -1e-6, math.nan, math.inf])
def test_a_gm_that_is_not_a_positive_number_fails(value):
    found = check.readings((CASES / "noise_check_ss_2v7_125.log").read_text())
    gm = {name.removeprefix("gm_"): v for name, v in found.items() if name.startswith("gm_")}
    gm["load_b"] = value
    with pytest.raises(check.CheckError, match="load_b"):
        check.hand_vn_mv(gm, 125, 244.140625)


# the judging

@pytest.mark.parametrize("ratio, verdict", [(1.001, None), (0.999, "outside"), (1.599, None), (1.601, "outside"),
                                            (1.3, None), (2.6, "outside"), (0.65, "outside")])
def test_a_ratio_past_either_limit_fails(ratio, verdict):
    message = check.judge(0.6 * ratio, 0.6)
    assert message is None if verdict is None else verdict in message


def test_a_factor_of_2_either_way_fails_about_the_ratio_the_kit_gives():
    """The bench has lain 1.24 to 1.34 times above the hand figure at every corner on the
    schematic, over two sizings."""
    for ratio in (1.24, 1.34):
        assert check.judge(0.6 * ratio, 0.6) is None
        assert check.judge(0.6 * ratio * 2, 0.6) is not None
        assert check.judge(0.6 * ratio / 2, 0.6) is not None


@pytest.mark.parametrize("figure, hand", [(math.nan, 0.6), (0.8, math.nan), (math.inf, 0.6), (0.8, 0.0), (0.8, -0.6)])
def test_unusable_figures_fail(figure, hand):
    assert "no usable figures" in check.judge(figure, hand)


# logs, corners and runs that cannot be read

def test_the_logged_case_gives_the_bench_and_hand_figures():
    corner = check.corner_of("ss_2v7_125")
    figure, hand, gm = check.figures(check.readings((CASES / "noise_check_ss_2v7_125.log").read_text()), corner)
    assert figure == pytest.approx(0.8392073)
    assert len(gm) == 10 and gm["input_p_a"] == pytest.approx(90.91986e-6)
    assert 1.3 < figure / hand < 1.4


@pytest.mark.parametrize("case, message", [
    ("noise_check_missing_gm.log", "gm_fold_p_ref missing"),
    ("noise_check_garbled_gm.log", "gm_load_b is not a finite number"),
    ("noise_check_error_line.log", "ngspice: Error: no such vector"),
])
def test_a_log_with_a_missing_or_garbled_reading_fails(case, message):
    with pytest.raises(check.CheckError, match=message):
        check.figures(check.readings((CASES / case).read_text()), check.corner_of("ss_2v7_125"))


def test_an_unknown_corner_or_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(check.CheckError, match="nokit_corner is not in"):
        check.corner_of("nokit_corner")
    with pytest.raises(check.CheckError, match="no corners in"):
        check.corner_of("tt_3v3_27", tmp_path / "none.toml")


def test_the_deck_is_the_bench_with_an_operating_point_and_the_probes_after_it(tmp_path):
    text = deck_text("noise")
    built = check.deck(text, [".temp 125"], tmp_path / "comparator.spice")
    title, _, body = text.partition("\n")
    assert built.startswith(title + "\n.temp 125\n.include ")
    control = body.split(".control")[1].split(".endc")[0]
    assert control in built
    after = built.split(control)[1]
    assert after.index("op\n") < after.index("let gm_input_p_a = @n.xdut.xminput_p_a.nsg13_hv_pmos[gm]") < after.index(".endc")
    assert built.count("[gm]") == 10


# devices of the extracted netlist

def case_netlists():
    return ((CASES / "noise_check_schematic.spice").read_text(), (CASES / "noise_check_extracted.spice").read_text())


@pytest.mark.parametrize("text, value", [("2.5u", 2.5e-6), ("1.5e-16", 1.5e-16), ("3", 3.0), (" 0.45u ", 0.45e-6),
                                         ("4.00u", 4e-6), ("17f", 17e-15)])
def test_a_spice_number_takes_its_scale(text, value):
    assert check.bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["3x", "", "u", "1.2q", "1meg", "w=3u"])
def test_a_garbled_spice_number_fails(text):
    with pytest.raises(ValueError, match="not a number"):
        check.bench.spice_number(text)


def test_each_device_finds_its_extracted_units_with_drain_and_source_either_way():
    found = check.units(*case_netlists())
    assert found["input_p_a"] == ["x10", "x11"] and found["input_n_b"] == ["x22", "x23"]
    assert found["fold_p_ref"] == ["x40", "x41"] and found["fold_p_out"] == ["x42", "x43"]
    assert sorted(sum(found.values(), [])) == sorted(f"x{n}" for n in (10, 11, 12, 13, 20, 21, 22, 23, 30, 31, 32, 33,
                                                                           40, 41, 42, 43, 50, 51, 52, 53))


def test_a_continued_line_is_read_as_one_device():
    schematic, extracted = case_netlists()
    folded = extracted.replace(" w=3u l=0.5u pre_layout=0", "\n+ w=3u l=0.5u pre_layout=0")
    assert check.units(schematic, folded) == check.units(schematic, extracted)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("X11 ", "* X11 "), "1 extracted units of input_p_a, the schematic has 2"),
    (lambda text: text.replace(".ends", "X12b preamp_n inn tail_p vdd sg13_hv_pmos w=3u l=0.5u\n.ends"),
     "3 extracted units of input_p_b"),
    (lambda text: text.replace("X52 preamp_p__a_1_2t6 fold_n__a_2_3t4 vdd__label7xt14 vdd__label7xt1 sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u",
                               "X52 preamp_p__a_1_2t6 fold_n__a_2_3t4 vdd__label7xt14 vdd__label7xt1 sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.25u"),
     "1 extracted units of fold_n_out"),
    (lambda text: text.replace("X30 preamp_p__a_1_2t2 preamp_p__a_1_2t3", "X30 preamp_p__a_1_2t2 preamp_n__a_1_2t3"),
     "1 extracted units of load_a"),
    (lambda text: text.replace("w=1u l=4u", "w=1u l=4", 1), "1 extracted units of load_a"),
    (lambda text: text.replace("l=4u", "", 1), "unreadable size"),
    (lambda text: text.replace("w=3u", "w=3x", 1), "unreadable size"),
])
def test_a_missing_extra_resized_rewired_or_garbled_unit_fails(edit, message):
    schematic, extracted = case_netlists()
    with pytest.raises(check.CheckError, match=message):
        check.units(schematic, edit(extracted))


def test_a_schematic_without_a_device_of_the_preamp_fails():
    schematic, extracted = case_netlists()
    with pytest.raises(check.CheckError, match="xmload_b is not in the schematic netlist"):
        check.units(schematic.replace("XMload_b ", "XMload_c "), extracted)


def test_the_probes_sum_the_units_of_a_device():
    lines = check.probes({"input_p_a": ["x10", "x11"]})
    assert lines[0] == "let gm_input_p_a = @n.xdut.x10.nsg13_hv_pmos[gm] + @n.xdut.x11.nsg13_hv_pmos[gm]"
    assert "let gm_load_a = @n.xdut.xmload_a.nsg13_hv_nmos[gm]" in lines


def test_a_missing_extracted_netlist_fails(tmp_path, capsys):
    schematic = tmp_path / "comparator.spice"
    schematic.write_text(case_netlists()[0])
    assert check.main(["--netlist", str(schematic), "--extracted", str(tmp_path / "none.spice")]) == 1
    assert "none.spice is missing" in capsys.readouterr().out


def fake_ngspice(tmp_path, monkeypatch, body):
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setattr(check, "NGSPICE", str(script))


@pytest.mark.parametrize("body, message", [
    (f"cat {CASES / 'noise_check_missing_gm.log'}", "gm_fold_p_ref missing"),
    ("echo 'vn_rms_mv = 0.8'", "missing"),
    ("echo 'Error: measure trip_v failed'", "ngspice"),
    ("exit 1", "exit 1"),
])
def test_a_garbled_or_failed_run_fails(tmp_path, monkeypatch, capsys, body, message):
    fake_ngspice(tmp_path, monkeypatch, body)
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(".subckt comparator inp inn outp outn clk en ibias vdd vss\n.ends\n")
    assert check.main(["--netlist", str(netlist)]) == 1
    assert re.search(message, capsys.readouterr().out)


def test_a_missing_netlist_ngspice_or_kit_fails(tmp_path, monkeypatch, capsys):
    assert check.main(["--netlist", str(tmp_path / "none.spice")]) == 1
    assert "is missing" in capsys.readouterr().out
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(".subckt comparator inp inn outp outn clk en ibias vdd vss\n.ends\n")
    monkeypatch.setattr(check, "NGSPICE", str(tmp_path / "no_ngspice"))
    assert check.main(["--netlist", str(netlist)]) == 1
    assert "did not start" in capsys.readouterr().out
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert check.main(["--netlist", str(netlist)]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().out


def test_an_ngspice_run_past_its_time_out_fails(tmp_path, monkeypatch, capsys):
    def hang(*args, **kwargs):
        raise subprocess.TimeoutExpired(args[0], kwargs["timeout"])
    monkeypatch.setattr(check.bench.subprocess, "run", hang)
    netlist = tmp_path / "comparator.spice"
    netlist.write_text(".subckt comparator inp inn outp outn clk en ibias vdd vss\n.ends\n")
    assert check.main(["--netlist", str(netlist)]) == 1
    assert f"longer than {check.NGSPICE_TIMEOUT_S} s" in capsys.readouterr().out


# the bench against the hand figure, with ngspice, the kit's models and the schematic netlist

def test_the_noise_bench_meets_its_hand_figure(capsys):
    assert check.main([]) == 0
    out = capsys.readouterr().out
    figures = dict(re.findall(r"(?m)^(\w+) = ([-+\d.e]+)$", out))
    assert 1.0 <= float(figures["ratio"]) <= 1.6
    assert 0.3 < float(figures["vn_rms_mv"]) < 1.5
