"""The short and the long form of the benches that no row reads, and the offset bench's search
about the preamp's trip point, run with ngspice on stand-in comparators."""

import pathlib
import re
import tomllib

import pytest

from walledcap import bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
NGSPICE_TIMEOUT_S = 60

# stand-ins of the comparator cell
# The preamp's outputs cross at vid = PREAMP and the latch decides at vid = DECISION. The outputs
# follow clk through 1 ns, reset low and decided high on the winning side.
DECIDING = """.subckt comparator inp inn outp outn clk en ibias vdd vss
Bpreamp_p preamp_p vss V = 1.5 - 2.7 * (v(inp) - v(inn) - {preamp})
Bpreamp_n preamp_n vss V = 1.5 + 2.7 * (v(inp) - v(inn) - {preamp})
Bdrive_p drive_p vss V = v(vdd) * u(v(clk) - v(vdd) / 2) * u(v(inp) - v(inn) - {decision})
Bdrive_n drive_n vss V = v(vdd) * u(v(clk) - v(vdd) / 2) * u({decision} - v(inp) + v(inn))
Rp drive_p outp 1k
Rn drive_n outn 1k
Cp outp vss 1p
Cn outn vss 1p
.ends
"""

LOADING = """.subckt comparator inp inn outp outn clk en ibias vdd vss
Cin inp vss 20f
Rp outp vss 1k
Rn outn vss 1k
.ends
"""


def makefile_list(name):
    match = re.search(rf"(?m)^{name} := (.*)$", (ROOT / "Makefile").read_text())
    if not match:
        raise ValueError(f"no {name} in the Makefile")
    return match.group(1).split()


def as_signoff_writes(deck, cell, long=None):
    """The deck with the corner's parameters and the stand-in cell after its title, and --at
    long=VALUE after the deck's own lines, where signoff repeats its parameters."""
    title, _, body = deck.partition("\n")
    body = body.rstrip()
    if not body.endswith(".end"):
        raise ValueError("the deck does not end with .end")
    at = [] if long is None else [f".param long={long}"]
    return "\n".join([title, ".param vdd=3.3 vref=2.0 fs=1000000.0", cell, body.removesuffix(".end").rstrip(),
                      *at, ".end", ""])


def run(tmp_path, name, text, figures):
    log = bench.run(tmp_path, name, text, NGSPICE_TIMEOUT_S)
    return bench.logged_values(log, re.compile(rf"(?m)^({figures})\s*=\s*(\S+)$"))


def offset(tmp_path, preamp_v, decision_v):
    cell = DECIDING.format(preamp=preamp_v, decision=decision_v)
    deck = as_signoff_writes((ROOT / "benches" / "offset.sp").read_text(), cell)
    return run(tmp_path, "offset", deck, "preamp_trip_mv|high_end_ns|low_end_ns|vos_mv")


# the Makefile's two forms

def test_the_short_form_runs_at_two_corners_of_the_specification():
    corners = {corner["name"] for corner in tomllib.loads((ROOT / "signoff" / "sar_core.limits.toml").read_text())["corner"]}
    extremes = makefile_list("EXTREMES")[0].split(",")
    assert extremes == ["ss_2v7_125", "ff_3v6_m40"]
    assert set(extremes) < corners


def test_exactly_the_decks_of_the_long_form_list_read_long():
    """signoff sim refuses --at long=1 for a deck that never writes {long}."""
    benches = makefile_list("BENCHES")
    long_form = makefile_list("LONG_FORM")
    assert set(long_form) <= set(benches)
    for name in benches:
        deck = ROOT / "benches" / f"{name}.sp"
        if deck.exists():
            assert ("{long}" in deck.read_text()) == (name in long_form), name


# offset bench

@pytest.mark.parametrize("preamp_v, decision_v", [(3e-3, 5e-3), (3e-3, 3e-3 + 7.9e-3), (-20e-3, -20e-3 - 7.9e-3)])
def test_the_offset_search_finds_the_decision_within_one_step(tmp_path, preamp_v, decision_v):
    found = offset(tmp_path, preamp_v, decision_v)
    assert found["preamp_trip_mv"] == pytest.approx(preamp_v * 1e3, abs=1e-6)
    assert abs(found["vos_mv"] - decision_v * 1e3) <= 16e-3 / 2 * 1.01
    assert 0 < found["high_end_ns"] < 30 and 0 < found["low_end_ns"] < 30


@pytest.mark.parametrize("preamp_v, decision_v, measure", [(3e-3, 3e-3 + 8.1e-3, "high_end_s"),
                                                         (3e-3, 3e-3 - 8.1e-3, "low_end_s"),
                                                         (151e-3, 151e-3, "trip_v")])
def test_a_trip_point_past_the_span_or_the_sweep_voids_the_run(tmp_path, preamp_v, decision_v, measure):
    with pytest.raises(bench.BenchError, match=rf"meas \w+ {measure} .* failed"):
        offset(tmp_path, preamp_v, decision_v)


# input capacitance bench

def cin(tmp_path, long):
    deck = (ROOT / "benches" / "comparator_cin.sp").read_text()
    return run(tmp_path, "comparator_cin", as_signoff_writes(deck, LOADING, long), r"cin_\w+")


def levels(found):
    return {name.removeprefix("cin_largest_ff_") for name in found if re.fullmatch(r"cin_largest_ff_\w+_inn\d+", name)}


@pytest.mark.parametrize("long", [None, 0])
def test_the_short_cin_form_takes_the_first_and_last_level_of_each_instance(tmp_path, long):
    found = cin(tmp_path, long)
    assert levels(found) == {"fine_inn1000", "coarse_inn875", "coarse_inn1750", "off_inn875", "off_inn1750"}
    assert found["cin_largest_ff_coarse"] == pytest.approx(20.0, rel=1e-3)
    assert found["cin_four_inputs_ff"] == pytest.approx(80.0, rel=1e-3)


def test_the_long_cin_form_takes_every_level(tmp_path):
    found = cin(tmp_path, 1)
    assert len(levels(found)) == 11
    assert {"coarse_inn1125", "off_inn1500"} < levels(found)


@pytest.mark.parametrize("long", [2, -1, 0.5])
def test_a_form_other_than_0_or_1_voids_the_run(tmp_path, long):
    with pytest.raises(bench.BenchError, match="neither 0 nor 1"):
        cin(tmp_path, long)
