"""benches/mismatch.py: the mean and standard deviation of each gallery mirror's and pair's
signed figure over signoff's mismatch samples, read from the runs' logs."""

import importlib.util
import math
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CORNER = "tt_3v3_27"

spec = importlib.util.spec_from_file_location("mismatch", ROOT / "benches" / "mismatch.py")
mismatch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch)

HEAD = (CASES / "mismatch_sample_head.sp").read_text()
LOGS = {"mirror": (CASES / "mismatch_mirror_sample.txt").read_text(),
        "pair": (CASES / "mismatch_pair_sample.txt").read_text()}
FIGURES = {"mirror": "ratio_err_signed_pct_", "pair": "vos_signed_mv_"}


def runs(build, bench, samples, planted=None, head=HEAD, log=None, seeds=None):
    """Sample folders as signoff leaves them, each with the case's deck head and log. planted,
    {short cell name: [value of sample 1, ...]}, replaces those cells' values in the logs."""
    folder = mismatch.runs_folder(build, mismatch.CONFIG, bench)
    (folder / CORNER).mkdir(parents=True, exist_ok=True)
    for k in range(1, samples + 1):
        sample = folder / f"{CORNER}_sample_{k}"
        sample.mkdir(exist_ok=True)
        seed = k if seeds is None else seeds[k - 1]
        (sample / "run.sp").write_text(head.replace(".option seed=1 ", f".option seed={seed} "))
        text = LOGS[bench] if log is None else log
        for short, values in (planted or {}).items():
            text, count = re.subn(rf"(?m)^{FIGURES[bench]}{short} = \S+$", f"{FIGURES[bench]}{short} = {values[k - 1]!r}", text)
            assert count == 1, short
        (sample / "run.log").write_text(text)
    return folder


def read(build, bench, samples):
    return {cell: (values, mean, spread) for cell, values, mean, spread
            in mismatch.statistics_of(build, mismatch.CONFIG, bench, CORNER, samples)}


def deviation(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


# what a good run gives

def test_every_cell_is_read_from_the_logs_as_printed(tmp_path):
    runs(tmp_path, "mirror", 3)
    runs(tmp_path, "pair", 3)
    mirrors, pairs = read(tmp_path, "mirror", 3), read(tmp_path, "pair", 3)
    assert len(mirrors) == 12 and len(pairs) == 8
    assert mirrors["gal_mirror_n_1to4_small"] == ([-2.611664192] * 3, pytest.approx(-2.611664192), 0.0)
    assert pairs["gal_pair_p_quad_large"] == ([-4.472519] * 3, pytest.approx(-4.472519), 0.0)


def test_mean_and_standard_deviation_of_planted_values(tmp_path):
    """The deviation divides by N - 1, as signoff's own summary does: 1, 2, 3, 4 give
    sqrt(5/3) = 1.29099, where dividing by N would give 1.11803."""
    runs(tmp_path, "pair", 4, {"n_row_small": [1.0, 2.0, 3.0, 4.0], "p_quad_large": [-3.0, 0.0, 0.0, 7.0]})
    pairs = read(tmp_path, "pair", 4)
    assert pairs["gal_pair_n_row_small"][1:] == (pytest.approx(2.5), pytest.approx(math.sqrt(5 / 3)))
    assert pairs["gal_pair_p_quad_large"][1:] == (pytest.approx(1.0), pytest.approx(math.sqrt(54 / 3)))


@pytest.mark.parametrize("first, second", [([0.5, -1.5, 4.0], [10.0, 10.0, 13.0]),
                                           ([10.0, 10.0, 13.0], [0.5, -1.5, 4.0])])
def test_each_cell_keeps_its_own_values_in_both_orders(tmp_path, first, second):
    runs(tmp_path, "mirror", 3, {"n_1to1_small": first, "p_1to8_large": second})
    mirrors = read(tmp_path, "mirror", 3)
    for cell, values in (("gal_mirror_n_1to1_small", first), ("gal_mirror_p_1to8_large", second)):
        assert mirrors[cell][0] == values
        assert mirrors[cell][1:] == (pytest.approx(sum(values) / 3), pytest.approx(deviation(values)))


def test_the_printed_table_names_each_cell_with_its_figures(tmp_path, capsys):
    runs(tmp_path, "mirror", 2, {"p_1to4_large": [1.0, 2.0]})
    runs(tmp_path, "pair", 2)
    assert mismatch.main(["--no-run", "--build", str(tmp_path), "--samples", "2"]) == 0
    out = capsys.readouterr().out
    assert "| gal_mirror_p_1to4_large | 2 | +1.500 | 0.707 |" in out
    assert "| gal_pair_n_row_small | 2 | -11.109 | 0.000 |" in out


# the count of samples

def test_exactly_the_samples_asked_for_pass(tmp_path):
    runs(tmp_path, "pair", 5)
    assert all(len(values) == 5 for values, _, _ in read(tmp_path, "pair", 5).values())


def test_one_sample_fewer_than_asked_fails(tmp_path):
    runs(tmp_path, "pair", 4)
    with pytest.raises(mismatch.MismatchError, match="1 of 5 samples at tt_3v3_27 missing, first sample 5"):
        read(tmp_path, "pair", 5)


def test_a_sample_missing_in_the_middle_fails(tmp_path):
    folder = runs(tmp_path, "pair", 5)
    for path in (folder / f"{CORNER}_sample_3").iterdir():
        path.unlink()
    (folder / f"{CORNER}_sample_3").rmdir()
    with pytest.raises(mismatch.MismatchError, match="first sample 3"):
        read(tmp_path, "pair", 5)


def test_one_sample_past_those_asked_for_fails(tmp_path):
    runs(tmp_path, "pair", 6)
    with pytest.raises(mismatch.MismatchError, match="sample 6 at tt_3v3_27 is past the 5 asked for"):
        read(tmp_path, "pair", 5)


def test_no_runs_at_all_fail(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="no runs in"):
        read(tmp_path, "mirror", 3)


def test_fewer_than_two_samples_are_refused():
    with pytest.raises(SystemExit):
        mismatch.main(["--no-run", "--samples", "1"])


# the decks

def test_a_deck_without_the_mismatch_library_fails(tmp_path):
    runs(tmp_path, "mirror", 3, head=HEAD.replace("cornerMOShv.lib mos_tt_mismatch", "cornerMOShv.lib mos_tt"))
    with pytest.raises(mismatch.MismatchError, match="loads no MOS mismatch library"):
        read(tmp_path, "mirror", 3)


def test_a_deck_without_a_seed_fails(tmp_path):
    runs(tmp_path, "mirror", 3, head=HEAD.replace(".option seed=1 \n", ""))
    with pytest.raises(mismatch.MismatchError, match="sets 0 seeds"):
        read(tmp_path, "mirror", 3)


def test_samples_that_share_a_seed_fail(tmp_path):
    runs(tmp_path, "mirror", 3, seeds=[1, 2, 2])
    with pytest.raises(mismatch.MismatchError, match="share seeds, 2 distinct of 3"):
        read(tmp_path, "mirror", 3)


def test_a_missing_deck_fails(tmp_path):
    folder = runs(tmp_path, "mirror", 3)
    (folder / f"{CORNER}_sample_2" / "run.sp").unlink()
    with pytest.raises(mismatch.MismatchError, match="cannot be read"):
        read(tmp_path, "mirror", 3)


# the logs

def test_a_missing_log_fails(tmp_path):
    folder = runs(tmp_path, "pair", 3)
    (folder / f"{CORNER}_sample_3" / "run.log").unlink()
    with pytest.raises(mismatch.MismatchError, match="cannot be read"):
        read(tmp_path, "pair", 3)


def test_a_run_whose_offset_left_the_sweep_fails(tmp_path):
    """A real sample's log from a sweep of +-20 mV, which the offset of n_quad_small left."""
    runs(tmp_path, "pair", 3, log=(CASES / "mismatch_pair_offset_out_of_sweep.txt").read_text())
    with pytest.raises(mismatch.MismatchError, match="ngspice: Error: measure"):
        read(tmp_path, "pair", 3)


def test_an_error_line_fails_a_log_that_holds_every_value(tmp_path):
    runs(tmp_path, "pair", 3, log=LOGS["pair"].replace("No. of Data Rows", "Error: no such vector x\nNo. of Data Rows"))
    with pytest.raises(mismatch.MismatchError, match="no such vector"):
        read(tmp_path, "pair", 3)


def test_a_cell_missing_from_one_log_fails(tmp_path):
    folder = runs(tmp_path, "mirror", 3)
    log = folder / f"{CORNER}_sample_2" / "run.log"
    log.write_text(re.sub(r"(?m)^ratio_err_signed_pct_p_1to8_small = .*\n", "", log.read_text()))
    with pytest.raises(mismatch.MismatchError, match="sample_2/run.log: ratio_err_signed_pct_p_1to8_small missing"):
        read(tmp_path, "mirror", 3)


def test_a_cell_printed_twice_fails(tmp_path):
    runs(tmp_path, "mirror", 3, log=LOGS["mirror"] + "ratio_err_signed_pct_n_1to1_small = 1.0\n")
    with pytest.raises(mismatch.MismatchError, match="printed twice"):
        read(tmp_path, "mirror", 3)


def test_a_cell_that_the_configuration_lacks_fails(tmp_path):
    runs(tmp_path, "pair", 3, log=LOGS["pair"] + "vos_signed_mv_n_row_huge = 1.0\n")
    with pytest.raises(mismatch.MismatchError, match="vos_signed_mv_n_row_huge is no cell"):
        read(tmp_path, "pair", 3)


@pytest.mark.parametrize("garbled", ["nan", "inf", "abc", "", "1.0e+00 mV", "1.2.3"])
def test_a_value_that_is_not_a_number_fails(tmp_path, garbled):
    folder = runs(tmp_path, "pair", 3)
    log = folder / f"{CORNER}_sample_2" / "run.log"
    log.write_text(re.sub(r"(?m)^vos_signed_mv_p_row_large = .*$", f"vos_signed_mv_p_row_large = {garbled}", log.read_text()))
    with pytest.raises(mismatch.MismatchError, match="vos_signed_mv_p_row_large = .* is not a number"):
        read(tmp_path, "pair", 3)


def test_a_garbled_log_fails_the_command(tmp_path, capsys):
    folder = runs(tmp_path, "mirror", 2)
    runs(tmp_path, "pair", 2)
    (folder / f"{CORNER}_sample_1" / "run.log").write_text("\x00\x01 garbled\n")
    assert mismatch.main(["--no-run", "--build", str(tmp_path), "--samples", "2"]) == 1
    assert "mismatch: " in capsys.readouterr().out


# the configuration and the run

def test_a_configuration_without_the_cells_fails(tmp_path):
    config = tmp_path / "other.toml"
    config.write_text('[library]\ncells = ["gal_hvn_min"]\n')
    with pytest.raises(mismatch.MismatchError, match="holds no gal_mirror_"):
        mismatch.gallery_cells(config, "gal_mirror_")
    with pytest.raises(mismatch.MismatchError, match="cannot be read"):
        mismatch.gallery_cells(tmp_path / "missing.toml", "gal_mirror_")


def test_a_missing_signoff_fails():
    with pytest.raises(mismatch.MismatchError, match="did not start"):
        mismatch.simulate("pair", mismatch.CONFIG, CORNER, 2, program="/nonexistent/signoff")


def test_a_failed_signoff_run_fails():
    with pytest.raises(mismatch.MismatchError, match="exited 1"):
        mismatch.simulate("pair", mismatch.CONFIG, CORNER, 2, program="false")
