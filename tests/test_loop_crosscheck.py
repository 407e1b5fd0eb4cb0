"""benches/loop_crosscheck.py: the judging of its two limits, its readings and its ngspice call,
without ngspice."""

import importlib.util
import math
import pathlib
import sys

import numpy as np
import pytest

from walledcap.sar import schedule

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


# the cross-check imports the loop bench by its module name
loop = load("loop")
crosscheck = load("loop_crosscheck")

QUANTISER_BITS = 9.978


def rows(*differences_pct):
    """Rows of the weight comparison with the given differences, in order, on 100 LSB weights."""
    keys = crosscheck.switched()
    return {keys[k]: (100.0, 100.0 + d, d) for k, d in enumerate(differences_pct)}


def plates_for(own):
    """Top-plate readings that the loop bench's edges give for these weights, no cross-coupling."""
    plates = {"p": [1.0], "n": [1.0]}
    for edge in loop.edges():
        for side in plates:
            step = own[edge.side][edge.group] * edge.direction * crosscheck.VREF if side == edge.side else 0.0
            plates[side].append(plates[side][-1] + step)
    return {side: np.array(values) for side, values in plates.items()}


def nominal():
    return {s: {g: schedule.UNITS[g] / crosscheck.TOTAL for g in loop.SWITCHED} for s in schedule.SIDES}


def fake_ngspice(tmp_path, monkeypatch, body):
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setattr(crosscheck, "NGSPICE", str(script))


@pytest.mark.parametrize("differences", [(0.1, 0.49), (0.49, 0.1), (-0.49, 0.1), (0.1, -0.49)])
def test_weights_just_inside_pass(differences):
    assert crosscheck.judge(rows(*differences), QUANTISER_BITS, QUANTISER_BITS) == []


@pytest.mark.parametrize("differences", [(0.1, 0.51), (0.51, 0.1), (-0.51, 0.1), (0.1, -0.51), (0.2, -0.51, 0.3)])
def test_weights_just_past_fail(differences):
    """The largest difference is found wherever it stands and whatever its sign."""
    failures = crosscheck.judge(rows(*differences), QUANTISER_BITS, QUANTISER_BITS)
    assert len(failures) == 1 and "differ by 0.510 %" in failures[0]


@pytest.mark.parametrize("gap, verdict", [(0.101, 1), (-0.101, 1), (0.099, 0), (-0.099, 0), (math.nan, 1)])
def test_enob_limit_on_both_sides(gap, verdict):
    failures = crosscheck.judge(rows(0.0), QUANTISER_BITS + gap, QUANTISER_BITS)
    assert len(failures) == verdict
    assert all("from the quantiser's" in message for message in failures)


def test_ideal_weights_give_the_quantisers_enob():
    w = loop.weights(loop.edges(), plates_for(nominal()), crosscheck.VREF)
    enob, enob_quantiser = crosscheck.enob_pair(w)
    assert enob == pytest.approx(enob_quantiser, abs=1e-9)
    assert crosscheck.judge(rows(0.0), enob, enob_quantiser) == []


def test_a_unit_short_fails_the_enob_limit():
    """C2a one unit short on the p side: ENOB 9.47 bits against the quantiser's 9.98."""
    own = nominal()
    own["p"]["C2a"] *= 63 / 64
    enob, enob_quantiser = crosscheck.enob_pair(loop.weights(loop.edges(), plates_for(own), crosscheck.VREF))
    failures = crosscheck.judge(rows(0.0), enob, enob_quantiser)
    assert len(failures) == 1 and "from the quantiser's" in failures[0]


@pytest.mark.parametrize("ac_weight", [0.0, -0.25, math.nan, math.inf])
def test_an_unusable_weight_fails(ac_weight):
    key = ("C1a", "p")
    with pytest.raises(crosscheck.CrossCheckError, match="no usable weight"):
        crosscheck.differences({key: ac_weight}, {key: 0.25})


def test_a_missing_ac_weight_fails():
    with pytest.raises(crosscheck.CrossCheckError, match="no ac weight"):
        crosscheck.differences({("C1a", "p"): 0.25}, {("C1a", "p"): 0.25, ("C1a", "n"): 0.25})
    with pytest.raises(crosscheck.CrossCheckError, match="no transient weights"):
        crosscheck.differences({("C1a", "p"): 0.25}, {})


def ac_log(value="2.5e-01"):
    lines = []
    for k, _ in enumerate(crosscheck.switched()):
        lines += ["No. of Data Rows : 1", f"wp{k:02d} = {value}", f"wn{k:02d} = 3.4e-04"]
    return "\n".join(lines) + "\n"


def test_ac_readings_take_the_own_plate():
    got = crosscheck.ac_readings(ac_log())
    assert len(got) == 28
    assert got[("C1a", "p")] == pytest.approx(0.25) and got[("C1a", "n")] == pytest.approx(3.4e-4)


@pytest.mark.parametrize("log, message", [
    (ac_log().replace("wn13 = 3.4e-04\n", ""), "no ac reading wn13"),
    (ac_log().replace("wp00 = 2.5e-01", "wp00 = 2.5e-0l"), "not a number"),
    (ac_log().replace("wp00 = 2.5e-01", "wp00 = 2.5e-01 V"), "no ac reading wp00"),
    ("", "no ac reading wp00"),
])
def test_a_garbled_ac_reading_fails(log, message):
    with pytest.raises(crosscheck.CrossCheckError, match=message):
        crosscheck.ac_readings(log)


def test_a_garbled_transient_reading_fails():
    log = "\n".join(f"v{side}_{k:02d} = 1.0" for side in "pn" for k in range(57)).replace("vp_03 = 1.0", "vp_03 = 1.O")
    with pytest.raises(loop.BenchError, match="vp_03"):
        loop.readings(log + "\nt_last = 4.559e-06\n")


@pytest.mark.parametrize("missing", ["dac_array", "dac"])
def test_a_missing_netlist_fails(tmp_path, capsys, missing):
    for cell in {"dac_array", "dac"} - {missing}:
        (tmp_path / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    assert crosscheck.main(tmp_path) == 1
    assert f"{missing}.spice is missing" in capsys.readouterr().out


def test_ngspice_past_its_time_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exec sleep 30")
    monkeypatch.setattr(crosscheck, "NGSPICE_TIMEOUT_S", 0.5)
    with pytest.raises(crosscheck.CrossCheckError, match="longer than 0.5 s"):
        crosscheck.ngspice(tmp_path, "deck.sp", "* deck\n")


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crosscheck, "NGSPICE", str(tmp_path / "absent"))
    with pytest.raises(crosscheck.CrossCheckError, match="did not start"):
        crosscheck.ngspice(tmp_path, "deck.sp", "* deck\n")


@pytest.mark.parametrize("body", ["echo 'Error: no such vector wp00'", "echo done; exit 1"])
def test_ngspice_failing_fails(tmp_path, monkeypatch, body):
    fake_ngspice(tmp_path, monkeypatch, body)
    with pytest.raises(crosscheck.CrossCheckError, match="ngspice failed"):
        crosscheck.ngspice(tmp_path, "deck.sp", "* deck\n")


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(crosscheck.CrossCheckError, match="PDK_ROOT"):
        crosscheck.header(tmp_path)


def test_the_ac_deck_drives_each_switched_group_once():
    deck = crosscheck.ac_deck("header.spice", "dac_array.spice")
    assert deck.count("acmag=1") == 28 and deck.count("ac lin 1 1e6 1e6") == 28
    assert "Rtp dacp cm 1e9" in deck and "Rtn dacn cm 1e9" in deck
