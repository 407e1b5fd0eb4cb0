"""The check that runs the kit's KLayout LVS deck: its verdict, its planted mismatches and the
pending list's tool faults."""

import importlib
import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from walledcap import klvs
from walledcap.draw import new_layout
from walledcap.primitives import caparray

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "klvs"
ARRAY_GROUPS = [("a_p", "p", 4), ("b_p", "p", 4), ("a_n", "n", 4), ("b_n", "n", 4)]


def sample_switch_layout(folder):
    sys.path.insert(0, str(ROOT / "cells"))
    try:
        cell_script = importlib.import_module("sample_switch")
    finally:
        sys.path.remove(str(ROOT / "cells"))
    layout = new_layout()
    cell_script.build(layout)
    path = folder / "sample_switch.gds"
    layout.write(str(path))
    return path


def array_layout(folder):
    layout = new_layout()
    caparray.draw(layout, "gal_array_4x4", 2.5, 2.5, ARRAY_GROUPS)
    path = folder / "gal_array_4x4.gds"
    layout.write(str(path))
    return path


# deck runs, two at a time
@pytest.fixture(scope="module")
def deck_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("klvs")
    switch, array = sample_switch_layout(folder), array_layout(folder)
    cases = {
        "switch": ("sample_switch", switch, "sample_switch.spice"),
        "switch_nmos_w5": ("sample_switch", switch, "sample_switch_nmos_w5.spice"),
        "switch_garbled": ("sample_switch", switch, "sample_switch_garbled.spice"),
        "array": ("gal_array_4x4", array, "gal_array_4x4.spice"),
        "array_dummies_19": ("gal_array_4x4", array, "gal_array_4x4_dummies_19.spice"),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {case: pool.submit(klvs.check_cell, cell, layout, CASES / netlist, folder / "run" / case, 300)
                   for case, (cell, layout, netlist) in cases.items()}
        return {case: future.result() for case, future in futures.items()}, folder


def test_matching_netlist_passes(deck_runs):
    results, _ = deck_runs
    assert (results["switch"].verdict, results["switch"].reason) == ("PASS", klvs.PASSED)


def test_one_device_size_changed_fails(deck_runs):
    results, _ = deck_runs
    assert (results["switch_nmos_w5"].verdict, results["switch_nmos_w5"].reason) == ("FAIL", klvs.MISMATCH)


def test_garbled_netlist_fails(deck_runs):
    results, _ = deck_runs
    assert results["switch_garbled"].verdict == "FAIL"
    assert "exit code" in results["switch_garbled"].reason


def test_array_with_its_dummy_ring_passes(deck_runs):
    """Both plates of every dummy sit on vss, the case that the deck's flat mode cannot compare."""
    results, _ = deck_runs
    assert (results["array"].verdict, results["array"].reason) == ("PASS", klvs.PASSED)


def test_one_dummy_short_fails(deck_runs):
    results, _ = deck_runs
    assert (results["array_dummies_19"].verdict, results["array_dummies_19"].reason) == ("FAIL", klvs.MISMATCH)


def test_time_out_fails(deck_runs, tmp_path):
    _, folder = deck_runs
    result = klvs.check_cell("sample_switch", folder / "sample_switch.gds", CASES / "sample_switch.spice",
                             tmp_path / "run", timeout_s=0.5)
    assert result.verdict == "FAIL"
    assert "time-out" in result.reason


# missing inputs
def test_missing_layout_fails(tmp_path):
    result = klvs.check_cell("sample_switch", tmp_path / "sample_switch.gds", CASES / "sample_switch.spice",
                             tmp_path / "run")
    assert result.verdict == "FAIL"
    assert "no layout" in result.reason


def test_missing_netlist_fails(deck_runs, tmp_path):
    _, folder = deck_runs
    result = klvs.check_cell("sample_switch", folder / "sample_switch.gds", tmp_path / "sample_switch.spice",
                             tmp_path / "run")
    assert result.verdict == "FAIL"
    assert "no netlist" in result.reason


def test_missing_layout_fails_the_command(tmp_path, capsys):
    (tmp_path / "pending").write_text("")
    code = klvs.main(["--layouts", str(tmp_path), "--netlists", str(CASES), "--runs", str(tmp_path / "run"),
                      "--pending", str(tmp_path / "pending"), "sample_switch"])
    out = capsys.readouterr().out
    assert code == 1
    assert "FAIL" in out and "no layout" in out
    assert out.splitlines()[-1] == "KLVS FAIL"


# the deck's run log
def run_dir_with(tmp_path, *logs):
    for number, text in enumerate(logs):
        (tmp_path / f"lvs_run_{number}.log").write_text(text)
    return tmp_path


def test_log_of_a_match_passes(tmp_path):
    assert klvs.outcome(run_dir_with(tmp_path, (CASES / "deck_pass.log").read_text())) == (True, klvs.PASSED)


def test_log_of_a_mismatch_fails(tmp_path):
    assert klvs.outcome(run_dir_with(tmp_path, (CASES / "deck_mismatch.log").read_text())) == (False, klvs.MISMATCH)


def test_log_cut_short_fails(tmp_path):
    passed, text = klvs.outcome(run_dir_with(tmp_path, (CASES / "deck_cut_short.log").read_text()))
    assert not passed
    assert "0 Outcome lines" in text


def test_missing_log_fails(tmp_path):
    passed, text = klvs.outcome(tmp_path)
    assert not passed
    assert "0 deck run logs" in text


def test_two_logs_fail(tmp_path):
    log = (CASES / "deck_pass.log").read_text()
    assert not klvs.outcome(run_dir_with(tmp_path, log, log))[0]


def test_two_outcome_lines_fail(tmp_path):
    log = (CASES / "deck_pass.log").read_text()
    assert not klvs.outcome(run_dir_with(tmp_path, log + log))[0]


@pytest.mark.parametrize("outcome", ["Comparison mode: completed (no explicit PASS/FAIL signature found).",
                                     "Comparison mode: outcome unknown (layout log not found).",
                                     "NET_ONLY mode: extracted netlist generated from layout only.",
                                     "Comparison mode: PASS (netlists match"])
def test_any_other_outcome_fails(tmp_path, outcome):
    log = (CASES / "deck_pass.log").read_text().replace(klvs.PASSED, outcome)
    assert klvs.outcome(run_dir_with(tmp_path, log)) == (False, outcome)


# tool faults on the pending list
def pending(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_klvs_rows_are_read(tmp_path):
    rows = klvs.open_rows(pending(tmp_path, "# open\nunbuilt:cell:x   not built\nklvs:dac   tool: seen this\n"
                                            "klvs:gal_*\ttool: and this\n"))
    assert rows == {"dac": "tool: seen this", "gal_*": "tool: and this"}


@pytest.mark.parametrize("row", ["klvs:dac   the deck fails it", "klvs:dac", "klvs:   tool: no cell"])
def test_garbled_klvs_row_fails(tmp_path, row):
    with pytest.raises(klvs.KlvsError):
        klvs.open_rows(pending(tmp_path, row + "\n"))


def test_listed_mismatch_is_open():
    result = klvs.listed(klvs.Result("dac", "FAIL", klvs.MISMATCH, 1.0), {"da*": "tool: x"})
    assert result.verdict == "OPEN"


@pytest.mark.parametrize("reason", ["no layout build/gds/dac.gds", "time-out after 600 s",
                                    "deck exit code 1, " + klvs.MISMATCH, "0 Outcome lines in x, expected 1"])
def test_listed_cell_that_cannot_be_compared_fails(reason):
    assert klvs.listed(klvs.Result("dac", "FAIL", reason, 1.0), {"dac": "tool: x"}).verdict == "FAIL"


def test_unlisted_mismatch_fails():
    assert klvs.listed(klvs.Result("dac", "FAIL", klvs.MISMATCH, 1.0), {"dac_array": "tool: x"}).verdict == "FAIL"


def test_row_over_passing_cells_is_stale():
    results = [klvs.Result("dac", "PASS", klvs.PASSED, 1.0), klvs.Result("cap_unit", "OPEN", klvs.MISMATCH, 1.0)]
    assert klvs.stale_rows(results, {"dac": "tool: x", "cap_unit": "tool: y", "gal_*": "tool: z"}) == ["klvs:dac"]


@pytest.mark.parametrize("listed, code, last", [("klvs:b   tool: x\n", 0, "KLVS OPEN"),
                                                ("", 1, "KLVS FAIL"),
                                                ("klvs:a   tool: x\nklvs:b   tool: y\n", 1, "KLVS FAIL")])
def test_command_verdict(tmp_path, capsys, monkeypatch, listed, code, last):
    """Cell a matches and cell b does not: b listed is open, b unlisted or a listed fails."""
    canned = {"a": ("PASS", klvs.PASSED), "b": ("FAIL", klvs.MISMATCH)}
    monkeypatch.setattr(klvs, "check_cell", lambda cell, *rest: klvs.Result(cell, *canned[cell], 1.0))
    assert klvs.main(["--pending", str(pending(tmp_path, listed)), "a", "b"]) == code
    assert capsys.readouterr().out.splitlines()[-1] == last


def test_no_cell_fails(capsys):
    assert klvs.main([]) == 1


def test_command_without_pdk_root_fails_without_a_traceback():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = subprocess.run([sys.executable, "-m", "walledcap.klvs", "sample_switch"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    out = done.stdout + done.stderr
    assert done.returncode == 1
    assert "FAIL" in out and "PDK_ROOT" in out
    assert "Traceback" not in out


def test_missing_pending_list_fails(tmp_path):
    assert klvs.main(["--pending", str(tmp_path / "pending"), "a"]) == 1


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(klvs.KlvsError):
        klvs.deck()


def test_missing_deck_fails_the_cell(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    layout, netlist = tmp_path / "a.gds", tmp_path / "a.spice"
    layout.write_text("")
    netlist.write_text("")
    assert klvs.check_cell("a", layout, netlist, tmp_path / "run").verdict == "FAIL"
