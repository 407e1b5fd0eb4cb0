"""benches/mirror.sp and benches/pair.sp: the gallery's cells in the decks and the configuration,
and benches/primitive_check.py, the hand check of each bench at one point."""

import importlib.util
import math
import pathlib
import re
import subprocess
import sys
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


check = load("primitive_check", ROOT / "benches" / "primitive_check.py")
sys.path.insert(0, str(ROOT / "cells"))
gallery = load("gallery", ROOT / "cells" / "gallery.py")
sys.path.pop(0)

MIRRORS = sorted(name for name, (kind, _) in gallery.ITEMS.items() if kind == "mirror")
PAIRS = sorted(name for name, (kind, _) in gallery.ITEMS.items() if kind == "pair")


def instances(deck, prefix):
    """Cells instantiated by the deck whose names start with prefix."""
    return sorted(line.split()[-1] for line in (ROOT / "benches" / deck).read_text().splitlines()
                  if line.startswith("X") and line.split()[-1].startswith(prefix))


# the gallery in the decks and the configuration

def test_the_gallery_holds_twelve_mirrors_and_eight_pairs():
    assert len(MIRRORS) == 12 and len(PAIRS) == 8


def test_each_deck_holds_every_gallery_cell_of_its_kind_once():
    assert instances("mirror.sp", "gal_mirror_") == MIRRORS
    assert instances("pair.sp", "gal_pair_") == PAIRS


def test_each_deck_connects_the_ports_in_the_cells_order():
    """Ports: mirror ref out rail, pair inp inn outp outn tail rail; a swap would turn a sign."""
    mirror_text = (ROOT / "benches" / "mirror.sp").read_text()
    for name in MIRRORS:
        short, rail = name.removeprefix("gal_mirror_"), "0" if "_n_" in name else "vdd"
        assert f"\nX{short} ref_{short} out_{short} {rail} {name}\n" in mirror_text, name
    pair_text = (ROOT / "benches" / "pair.sp").read_text()
    for name in PAIRS:
        short, rail = name.removeprefix("gal_pair_"), "0" if "_n_" in name else "vdd"
        assert f"\nX{short} inp inn outp_{short} outn_{short} tail_{short} {rail} {name}\n" in pair_text, name


def test_the_mirror_deck_feeds_each_mirror_its_reference_units():
    """10 uA a reference unit of the small size and 20 uA of the large, whose unit has twice
    the W/L."""
    text = (ROOT / "benches" / "mirror.sp").read_text()
    for name in MIRRORS:
        _, (_, unit, ratio) = gallery.ITEMS[name]
        short = name.removeprefix("gal_mirror_")
        per_unit = 10 * (unit[0] / unit[1])
        expected = gallery.reference_units(ratio) * per_unit
        current = re.search(rf"(?m)^Iref_{short} \S+ \S+ (\S+)u$", text)
        assert current and float(current.group(1)) == pytest.approx(expected), name
        assert re.search(rf"(?m)^let ratio_err_signed_pct_{short} = \(i\(vout_{short}\) / "
                         rf"\({ratio} \* {current.group(1)}u\) - 1\) \* 100$", text), name


def test_the_configuration_extracts_every_mirror_and_pair_with_resistance():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert set(config["library"]["cells"]) == set(gallery.ITEMS)
    rc = {cell["name"] for cell in config["cell"] if cell.get("parasitics") == "rc"}
    assert rc == set(MIRRORS + PAIRS)
    decks = {entry["name"]: entry["deck"] for entry in config["bench"]}
    assert decks == {"mirror": "benches/mirror.sp", "pair": "benches/pair.sp"}


# the hand check's judging

@pytest.mark.parametrize("hand", [2.5, -1.85])
@pytest.mark.parametrize("scale, verdict", [(1.19, None), (0.81, None), (1.21, "outside"), (0.79, "outside"),
                                            (2.0, "outside"), (0.5, "outside"), (-1.0, "outside")])
def test_a_figure_past_the_band_about_the_hand_figure_fails(hand, scale, verdict):
    message = check.judge("x", hand * scale, hand)
    assert message is None if verdict is None else verdict in message


@pytest.mark.parametrize("figure, hand", [(math.nan, 2.5), (2.5, math.nan), (math.inf, 2.5), (0.0, 0.0)])
def test_unusable_figures_fail(figure, hand):
    assert "no usable figures" in check.judge("x", figure, hand)


@pytest.mark.parametrize("values", [(0.0101, 0.0), (0.0, 0.0101), (-0.0101, 0.0), (0.0, -0.0101)])
def test_an_intact_mirror_past_its_limit_fails_wherever_it_stands(values):
    found = {"ratio_err_signed_pct_a": values[0], "ratio_err_signed_pct_b": values[1],
             "ratio_err_signed_pct_planted": 2.5}
    messages = check.intact("mirror", found, "ratio_err_signed_pct_", "planted", check.INTACT_MIRROR_PCT)
    assert len(messages) == 1 and "more than 0.01" in messages[0]


def test_intact_figures_inside_their_limit_pass_and_none_fails():
    found = {"vos_signed_mv_a": 0.00099, "vos_signed_mv_b": -0.00099, "vos_signed_mv_c": math.nan}
    assert check.intact("pair", {k: found[k] for k in "vos_signed_mv_a vos_signed_mv_b".split()},
                        "vos_signed_mv_", "", check.INTACT_PAIR_MV) == []
    assert len(check.intact("pair", found, "vos_signed_mv_", "", check.INTACT_PAIR_MV)) == 1
    with pytest.raises(check.CheckError, match="no vos_signed_mv_"):
        check.intact("pair", {"other": 0.0}, "vos_signed_mv_", "", check.INTACT_PAIR_MV)


# cases and runs that cannot be read

def test_a_missing_case_or_one_without_its_cell_fails(tmp_path):
    cells = {"gal_pair_n_row_small": ""}
    with pytest.raises(check.CheckError, match="cannot be read"):
        check.planted(cells, "gal_pair_n_row_small", tmp_path / "none.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt gal_pair_p_row_small inp inn outp outn tail vdd\n.ends\n")
    with pytest.raises(check.CheckError, match="no .subckt gal_pair_n_row_small"):
        check.planted(cells, "gal_pair_n_row_small", other)
    with pytest.raises(check.CheckError, match="not a mirror or pair"):
        check.planted(cells, "gal_hvn_min", other)


def fake_ngspice(tmp_path, monkeypatch, body):
    script = tmp_path / "fake_ngspice"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(0o755)
    monkeypatch.setattr(check, "NGSPICE", str(script))


@pytest.mark.parametrize("body, message", [
    ("echo 'ratio_err_signed_pct_n_1to4_small = 2.6'", "no ratio_err_signed_pct_"),
    ("echo 'ratio_err_signed_pct_n_1to4_small = nan'", "not a finite number"),
    ("echo 'other = 1'", "ratio_err_signed_pct_n_1to4_small missing"),
    ("echo 'Error: measure  vos_v_n_row_small  when(WHEN) : out of interval'", "ngspice"),
    ("exit 1", "exit 1"),
    ("printf 'ratio_err_signed_pct_n_1to4_small = 2.6\\nratio_err_signed_pct_n_1to4_small = 2.5\\n'",
     "ratio_err_signed_pct_n_1to4_small printed twice"),
])
def test_a_garbled_or_failed_run_fails(tmp_path, monkeypatch, capsys, body, message):
    fake_ngspice(tmp_path, monkeypatch, body)
    assert check.main() == 1
    assert re.search(message, capsys.readouterr().out)


def test_a_reading_printed_twice_fails_and_the_rows_figures_are_left_out(tmp_path, monkeypatch):
    """Each deck prints ratio_err_pct or vos_mv once a cell, which the check does not read."""
    rows = "".join(f"{name} = {value}\\n" for name in check.ROW_FIGURES for value in (1.5, 2.5))
    fake_ngspice(tmp_path, monkeypatch, f"printf '{rows}vos_signed_mv_a = 1.0\\n'")
    head = check.header(tmp_path)
    assert check.simulate(tmp_path, "pair", "* pair\n", head, {}) == {"vos_signed_mv_a": 1.0}
    fake_ngspice(tmp_path, monkeypatch, f"printf '{rows}vos_signed_mv_a = 1.0\\nvos_signed_mv_a = 1.0\\n'")
    with pytest.raises(check.CheckError, match="vos_signed_mv_a printed twice"):
        check.simulate(tmp_path, "pair", "* pair\n", head, {})


def test_a_missing_ngspice_or_kit_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(check, "NGSPICE", str(tmp_path / "no_ngspice"))
    assert check.main() == 1
    assert "did not start" in capsys.readouterr().out
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert check.main() == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().out


def test_an_ngspice_run_past_its_time_out_fails(monkeypatch, capsys):
    def hang(*args, **kwargs):
        raise subprocess.TimeoutExpired(args[0], kwargs["timeout"])
    monkeypatch.setattr(check.bench.subprocess, "run", hang)
    assert check.main() == 1
    assert f"longer than {check.NGSPICE_TIMEOUT_S} s" in capsys.readouterr().out


# both benches against the hand figures, with ngspice and the kit's models

def test_both_benches_meet_their_hand_figures(capsys):
    assert check.main() == 0
    out = capsys.readouterr().out
    figures = dict(re.findall(r"(?m)^(mirror \w+|pair \w+),.*?bench ([-+]\d+\.\d+)", out))
    assert set(figures) == {"mirror n_1to4_small", "pair n_row_small", "pair p_row_small"}

    # about +2.5 %, -1.9 mV and +3.5 mV by hand
    assert 2.0 < float(figures["mirror n_1to4_small"]) < 3.0
    assert -2.3 < float(figures["pair n_row_small"]) < -1.5
    assert 2.8 < float(figures["pair p_row_small"]) < 4.2


# the gm/Id of each mirror's reference, which the mirrors' hand check of mismatch reads

def test_the_mirror_deck_gives_each_reference_the_gm_over_id_of_its_device(tmp_path):
    """The deck steps every reference current by 1 % on the schematic. The device's own gm / Id
    at the first operating point differs from it by the diode's output conductance and the
    step, each below 2 %."""
    text = (ROOT / "benches" / "mirror.sp").read_text()
    cells = check.gallery_cells()
    head = check.header(tmp_path)
    stepped = check.simulate(tmp_path, "mirror", text, head, cells)
    lines = []
    for name in MIRRORS:
        short = name.removeprefix("gal_mirror_")
        device = f"@n.x{short}.xmref.n{check.MODELS[short[0]]}"
        lines += [f"let device_gm_id_{short} = {device}[gm] / abs({device}[ids])", f"print device_gm_id_{short}"]
    found = check.simulate(tmp_path, "device", check.with_op(text, lines), head, cells)

    assert sorted(key for key in stepped if key.startswith("gm_id_")) == sorted(
        "gm_id_" + name.removeprefix("gal_mirror_") for name in MIRRORS)
    for name in MIRRORS:
        short = name.removeprefix("gal_mirror_")
        assert stepped[f"gm_id_{short}"] == pytest.approx(found[f"device_gm_id_{short}"], rel=0.03), short

    # about 4.8 /V for the nMOS references and 2.4 /V for the pMOS, 10 uA a square
    assert 4.0 < stepped["gm_id_n_1to1_small"] < 5.5 and 2.0 < stepped["gm_id_p_1to1_small"] < 3.0
