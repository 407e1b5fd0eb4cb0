"""The comparator's benches against the cell's table and the configuration."""

import importlib.util
import math
import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise = load("noise", ROOT / "benches" / "noise.py")
sizes = load("comparator_sizes", ROOT / "cells" / "comparator_sizes.py")

# each deck and the instances whose bias it sets
DECKS = {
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


def test_the_noise_bench_feeds_the_fine_instance_the_current_of_the_cells_table():
    assert spice_value(noise.IBIAS) == pytest.approx(sizes.IBIAS["fine"], rel=1e-9)


# the configuration

def test_the_configuration_runs_every_deck_on_the_extracted_comparator():
    config = tomllib.loads((ROOT / "signoff" / "sar_core.toml").read_text())
    assert "comparator" in config["library"]["cells"]
    assert {"name": "comparator", "parasitics": "rc"} in config["cell"]
    decks = {entry["name"]: entry.get("deck") for entry in config["bench"]}
    for name in DECKS:
        assert decks.get(name) == f"benches/{name}.sp", name
    noise_bench = next(entry for entry in config["bench"] if entry["name"] == "noise")
    assert noise_bench["command"] == ".venv/bin/python benches/noise.py" and noise_bench["cell"] == "comparator"


def test_the_range_deck_gives_each_decision_the_budget_of_30_ns():
    text = deck_text("comparator_range")
    windows = re.findall(r"from=([\d.]+)n to=([\d.]+)n", text)
    assert len(windows) == 2
    for start, end in windows:
        assert float(end) - float(start) == pytest.approx(30.0)


# recovery cases and short form of the range deck

def deck_lists(text):
    """{name: [words]} of the deck's unindented lines 'set NAME = ( ... )', its tables, apart from
    the lists that its loops build. ValueError for a name set twice."""
    found = {}
    for name, words in re.findall(r"(?m)^set (\w+) = +\((.*)\)$", text):
        if name in found:
            raise ValueError(f"{name} is set twice")
        found[name] = words.split()
    return found


def recovery_table(text):
    """{case: (instance, level in mV, inp in mV, inn in mV)} of the range deck's recovery lists.
    ValueError for a missing list, lists of unequal length, an unknown instance or a value that
    is not a number."""
    lists = deck_lists(text)
    keys = ("recoveries", "recovery_instances", "recovery_levels", "recovery_inp", "recovery_inn")
    missing = [key for key in keys if key not in lists]
    if missing:
        raise ValueError(f"no list {', '.join(missing)}")
    if len({len(lists[key]) for key in keys}) != 1:
        raise ValueError("the recovery lists differ in length")
    names = lists["names"]
    table = {}
    for case, number, level, inp, inn in zip(*(lists[key] for key in keys)):
        if not number.isdigit() or not 1 <= int(number) <= len(names):
            raise ValueError(f"{case}: instance {number} is not one of {names}")
        table[case] = (names[int(number) - 1], *(spice_value(value) for value in (level, inp, inn)))
    return table


def schedule_recoveries(vref):
    """The same table from walledcap.sar: for each coarse comparator the first-cycle plate with
    the largest |vid| of each sign whose cycle-1 step lands it on the comparator's cycle-2 level,
    and for the fine one the C3 + C4 step of cycle 2 that lands d on zero in cycle 3. The inputs
    sit at a common mode of vref/2 and cover d within +-vref."""
    from walledcap.sar import correction, loop, schedule, thresholds

    first, second = (sorted(float(level) * vref for level in thresholds.levels(c.number)) for c in schedule.COARSE)
    lift_first, lift_second, lift_fine = (float(thresholds.lift(number)) * vref for number in (1, 2, 3))
    high, low = (float(thresholds.weight(cap)) for cap in schedule.COARSE[0].sets)
    table = {}
    for k in range(3):
        reached = []
        for q in range(-3, 4):
            s_high, s_low = loop.SPLITS[1][q]
            plate = second[k] + (s_high * high + s_low * low) * vref / 2 - lift_second + lift_first
            vin = plate - lift_first
            other = vref - vin + lift_first
            if 0 <= vin <= vref and correction.TABLE[1][sum(plate > x for x in first)][sum(other > x for x in first)] == q:
                reached.append(plate - first[k])
        for name, vids in (("rise", [v for v in reached if v < 0]), ("fall", [v for v in reached if v > 0])):
            if vids:
                vid = max(vids, key=abs)
                table[f"coarse{k}_{name}"] = ("coarse", second[k] * 1e3, (first[k] + vid) * 1e3, first[k] * 1e3)
    step = sum(float(thresholds.weight(cap)) for cap in schedule.COARSE[1].sets) * vref
    common = vref / 2 + lift_second
    table["fine_rise"] = ("fine", (vref / 2 + lift_fine) * 1e3, (common - step / 2) * 1e3, (common + step / 2) * 1e3)
    table["fine_fall"] = ("fine", (vref / 2 + lift_fine) * 1e3, (common + step / 2) * 1e3, (common - step / 2) * 1e3)
    return table


def locked_vref():
    limits = tomllib.loads((ROOT / "signoff" / "sar_core.limits.toml").read_text())
    values = {corner["params"]["vref"] for corner in limits["corner"]}
    assert len(values) == 1, values
    return values.pop()


def differences(deck, derived):
    """Messages for each case of either table that the other lacks or gives other values."""
    found = [f"{case} only in the deck" for case in deck.keys() - derived.keys()]
    found += [f"{case} missing in the deck" for case in derived.keys() - deck.keys()]
    for case in deck.keys() & derived.keys():
        (name, *values), (expected, *wanted) = deck[case], derived[case]
        if name != expected or not all(math.isclose(a, b, abs_tol=1e-6) for a, b in zip(values, wanted)):
            found.append(f"{case}: {deck[case]} in the deck, {derived[case]} from the schedule")
    return found


def test_the_recovery_cases_are_the_largest_steps_of_the_schedule():
    derived = schedule_recoveries(locked_vref())
    assert derived["coarse2_rise"] == ("coarse", 1125.0, 468.75, 1750.0)
    assert derived["coarse1_fall"] == ("coarse", 1000.0, 1843.75, 1500.0)
    assert "coarse0_fall" not in derived
    assert differences(recovery_table(deck_text("comparator_range")), derived) == []


def test_a_recovery_case_just_off_the_schedule_is_caught():
    text = deck_text("comparator_range")
    derived = schedule_recoveries(locked_vref())
    for old, new in (("468.75 1968.75 )", "468.74 1968.75 )"), ("1000 1000 875 ", "1000 1000 876 ")):
        assert old in text
        found = differences(recovery_table(text.replace(old, new)), derived)
        assert len(found) == 1, found


def test_each_recovery_case_has_its_trip_search():
    lists = deck_lists(deck_text("comparator_range"))
    searched = {(lists["names"][int(number) - 1], spice_value(level))
                for number, level in zip(lists["instances"], lists["levels"], strict=True)}
    for case, (instance, level, _, _) in recovery_table(deck_text("comparator_range")).items():
        assert (instance, level) in searched, case


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("set recovery_inn = ", "set recovery_other = "), "no list recovery_inn"),
    (lambda text: text.replace("1968.75 )", "1968.75 1000 )"), "differ in length"),
    (lambda text: text.replace("1218.75 843.75 ", "1218.75 843.75x "), "not a SPICE number"),
    (lambda text: text.replace("set recovery_instances = ( 1 1 2", "set recovery_instances = ( 1 1 3"), "instance 3"),
    (lambda text: text + "set recoveries = ( fine_rise )\n", "set twice"),
])
def test_a_missing_or_garbled_recovery_list_fails(edit, message):
    with pytest.raises(ValueError, match=message):
        recovery_table(edit(deck_text("comparator_range")))


def short_levels(text):
    """{instance: [levels in mV that the short form decides at]}; ValueError for lists of unequal
    length or a flag that is not 0 or 1."""
    lists = deck_lists(text)
    if not len(lists["levels"]) == len(lists["instances"]) == len(lists["ends"]):
        raise ValueError("levels, instances and ends differ in length")
    found = {}
    for level, number, flag in zip(lists["levels"], lists["instances"], lists["ends"]):
        if flag not in ("0", "1"):
            raise ValueError(f"the flag {flag} of level {level} is neither 0 nor 1")
        found.setdefault(lists["names"][int(number) - 1], [])
        if flag == "1":
            found[lists["names"][int(number) - 1]].append(spice_value(level))
    return found


def test_the_short_form_decides_at_the_ends_of_each_instances_range():
    text = deck_text("comparator_range")
    lists = deck_lists(text)
    for instance, ends in short_levels(text).items():
        number = str(lists["names"].index(instance) + 1)
        levels = [spice_value(level) for level, n in zip(lists["levels"], lists["instances"]) if n == number]
        assert ends == [min(levels), max(levels)], instance
    assert re.search(r"(?m)^\.param long = 0$", text) and re.search(r"(?m)^\.csparam long = \{long\}$", text)
    assert 'echo "Error: long = $&long, neither 0 nor 1"' in text


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("set ends = ( 1 0 0 1 ", "set ends = ( 1 0 1 "), "differ in length"),
    (lambda text: text.replace("set ends = ( 1 0 0 1 ", "set ends = ( 1 0 2 1 "), "neither 0 nor 1"),
])
def test_a_garbled_short_form_list_fails(edit, message):
    with pytest.raises(ValueError, match=message):
        short_levels(edit(deck_text("comparator_range")))


def test_a_wrong_recovery_of_the_fine_instance_voids_the_run():
    """Instance 1 of the deck's names is the fine comparator, and an echoed Error line voids an
    ngspice run."""
    text = deck_text("comparator_range")
    names = re.search(r"(?m)^set names = \( *(\S+)", text).group(1)
    assert names == "fine"
    block = text.split("if $kind = 3", 1)[1].split("let recovery_{$decision} = $right", 1)[0]
    assert "if ($right = 0) & ($number = 1)" in block
    assert 'echo "Error: the fine comparator decided recovery case $decision the wrong way"' in block
