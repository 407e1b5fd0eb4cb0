"""benches/mismatch.py: the mean and standard deviation of each gallery mirror's and pair's
signed figure over signoff's mismatch samples, read from the runs' logs, and the mirrors' hand
check."""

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
NOMINAL = (CASES / "mismatch_mirror_nominal.txt").read_text()
LOGS = {"mirror": (CASES / "mismatch_mirror_sample.txt").read_text(),
        "pair": (CASES / "mismatch_pair_sample.txt").read_text()}
FIGURES = {"mirror": "ratio_err_signed_pct_", "pair": "vos_signed_mv_"}


def runs(build, bench, samples, planted=None, head=HEAD, log=None, seeds=None):
    """Sample folders as signoff leaves them, each with the case's deck head and log, and the
    mirror's run without mismatch. planted, {short cell name: [value of sample 1, ...]},
    replaces those cells' values in the logs."""
    folder = mismatch.runs_folder(build, mismatch.CONFIG, bench)
    (folder / CORNER).mkdir(parents=True, exist_ok=True)
    if bench == "mirror":
        (folder / CORNER / "run.log").write_text(NOMINAL)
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


# the hand figure of each mirror's deviation, in %, from the gm/Id of the case's run without
# mismatch and the kit's parameters
ALL_TERMS = {"n_1to1_small": 3.438, "n_1to4_small": 3.844, "n_1to8_small": 3.647,
             "n_1to1_large": 1.129, "n_1to4_large": 1.262, "n_1to8_large": 1.198,
             "p_1to1_small": 1.245, "p_1to4_small": 1.392, "p_1to8_small": 1.320,
             "p_1to1_large": 0.425, "p_1to4_large": 0.475, "p_1to8_large": 0.451}
KIT = {"n": {"delvto": 0.007, "factuo": 0.005, "dw": 3e-9, "dl": 3e-9},
       "p": {"delvto": 0.0045, "factuo": 0.004, "dw": 3e-9, "dl": 3e-9}}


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
    """Each mirror's two samples lie its hand figure / sqrt(2) either side of 1.5 %, so that
    their deviation equals the hand figure."""
    planted = {short: [1.5 - hand / math.sqrt(2), 1.5 + hand / math.sqrt(2)] for short, hand in ALL_TERMS.items()}
    runs(tmp_path, "mirror", 2, planted)
    runs(tmp_path, "pair", 2)
    assert mismatch.main(["--no-run", "--build", str(tmp_path), "--samples", "2"]) == 0
    out = capsys.readouterr().out
    assert "| gal_mirror_p_1to4_large | 2 | +1.500 | 0.475 |" in out
    assert "| gal_mirror_n_1to8_small | 1, 8 | 4.82 | 3.580 | 3.647 | 3.647 | 1.00 |" in out
    assert "| gal_pair_n_row_small | 2 | -11.109 | 0.000 |" in out
    assert "outside" not in out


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


# the mirrors' hand check

def test_the_kit_mismatch_parameters_are_read():
    assert mismatch.kit_mismatch() == KIT


def test_the_kit_scales_threshold_and_mobility_with_the_whole_gate_area():
    """The hand figure takes delvto and factuo as 1 / sqrt(m W L) per instance."""
    text = (pathlib.Path(mismatch.os.environ["PDK_ROOT"]) / mismatch.KIT_MISMATCH).with_name(
        "sg13g2_moshv_mod_mismatch.lib").read_text()
    for model in ("nmos", "pmos"):
        for term, centre in (("delvto", 0), ("factuo", 1)):
            assert f"{term}='agauss({centre}, sg13g2_hv_{model}_{term}_mm/sqrt(m*l*w*1e12)" in text


def test_hand_figures_of_a_small_nmos_and_a_large_pmos_mirror():
    """1:4 of 1/1 um units at gm/Id 5 /V: threshold 100 x 5 x 0.007 x sqrt(1 + 1/4) = 3.913 %,
    mobility 0.559 %, each finger's W and L 0.474 %, 3.981 % in all. 1:8 of 4/2 um units of
    two fingers at gm/Id 4 /V: 0.675, 0.150 and 0.159 %, 0.7095 % in all."""
    assert mismatch.hand_deviation("n", (1.0, 1.0, 1), 1, 4, 5.0, KIT) == (pytest.approx(3.913119), pytest.approx(3.981206))
    assert mismatch.hand_deviation("p", (4.0, 2.0, 2), 1, 8, 4.0, KIT) == (pytest.approx(0.675), pytest.approx(0.709533))


def nominal(build, text=NOMINAL):
    folder = mismatch.runs_folder(build, mismatch.CONFIG, "mirror") / CORNER
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def hand(build, deviations, sizes=None):
    rows = [(f"gal_mirror_{short}", [], 0.0, deviation) for short, deviation in deviations.items()]
    return mismatch.hand_check(build, mismatch.CONFIG, CORNER, rows, KIT, sizes or mismatch.mirror_sizes())


def test_every_mirror_meets_its_hand_figure_from_the_case_run(tmp_path):
    nominal(tmp_path)
    found, messages = hand(tmp_path, ALL_TERMS)
    assert messages == []
    for cell, _, _, _, _, total, _ in found:
        assert total == pytest.approx(ALL_TERMS[cell.removeprefix("gal_mirror_")], abs=5e-4), cell
    assert [row[1:4] for row in found if row[0] == "gal_mirror_p_1to8_large"] == [(8.0, 64.0, pytest.approx(2.3365768))]


@pytest.mark.parametrize("factor, fails", [(1.349, False), (1.351, True), (0.751, False), (0.749, True),
                                           (2.0, True), (0.5, True), (math.nan, True)])
def test_a_deviation_past_the_band_about_the_hand_figure_fails(tmp_path, factor, fails):
    nominal(tmp_path)
    deviations = dict(ALL_TERMS, p_1to4_small=ALL_TERMS["p_1to4_small"] * factor)
    _, messages = hand(tmp_path, deviations)
    assert len(messages) == (1 if fails else 0)
    assert all(message.startswith("gal_mirror_p_1to4_small: ") for message in messages)


# samples / all terms of each mirror in the Benches manual, section Mismatch: 100 samples of
# make mismatch, and the lowest and highest of 30 samples
DOCUMENTED_RATIOS = {"n_1to1_small": 1.16, "n_1to4_small": 0.90, "n_1to8_small": 0.93,
                     "n_1to1_large": 0.99, "n_1to4_large": 0.93, "n_1to8_large": 1.05,
                     "p_1to1_small": 1.12, "p_1to4_small": 1.09, "p_1to8_small": 0.92,
                     "p_1to1_large": 1.02, "p_1to4_large": 1.12, "p_1to8_large": 0.97}
RATIOS_OF_30_SAMPLES = {"n_1to8_small": 0.70, "n_1to8_large": 1.16}


def test_the_band_is_narrower_than_a_factor_of_2():
    assert mismatch.HAND_RATIO_HIGH / mismatch.HAND_RATIO_LOW < 2


def test_the_documented_ratios_pass(tmp_path):
    nominal(tmp_path)
    _, messages = hand(tmp_path, {name: ratio * ALL_TERMS[name] for name, ratio in DOCUMENTED_RATIOS.items()})
    assert messages == []


@pytest.mark.parametrize("ratios, pick, scale", [(DOCUMENTED_RATIOS, min, 2.0), (DOCUMENTED_RATIOS, max, 0.5),
                                                 (RATIOS_OF_30_SAMPLES, min, 2.0), (RATIOS_OF_30_SAMPLES, max, 0.5)])
def test_twice_the_lowest_or_half_the_highest_documented_ratio_fails(tmp_path, ratios, pick, scale):
    nominal(tmp_path)
    short = pick(ratios, key=ratios.get)
    _, messages = hand(tmp_path, dict(ALL_TERMS, **{short: ratios[short] * scale * ALL_TERMS[short]}))
    assert len(messages) == 1 and messages[0].startswith(f"gal_mirror_{short}: ")


def test_make_mismatch_takes_100_mirror_samples_and_30_pair_samples(tmp_path, capsys):
    runs(tmp_path, "mirror", 100)
    runs(tmp_path, "pair", 30)
    assert mismatch.main(["--no-run", "--build", str(tmp_path)]) == 1      # equal samples, every deviation 0
    out = capsys.readouterr().out
    assert "signoff sim signoff/primitives.toml mirror --corner tt_3v3_27 --samples 100," in out
    assert "signoff sim signoff/primitives.toml pair --corner tt_3v3_27 --samples 30\n" in out
    assert "| gal_mirror_n_1to1_small | 100 |" in out and "| gal_pair_n_row_small | 30 |" in out


@pytest.mark.parametrize("first, second", [(4.0, 9.0), (9.0, 4.0)])
def test_each_mirror_takes_its_own_gm_over_id_in_both_orders(tmp_path, first, second):
    text = re.sub(r"(?m)^gm_id_n_1to1_small = .*$", f"gm_id_n_1to1_small = {first}", NOMINAL)
    nominal(tmp_path, re.sub(r"(?m)^gm_id_n_1to4_small = .*$", f"gm_id_n_1to4_small = {second}", text))
    found, _ = hand(tmp_path, ALL_TERMS)
    by_cell = {row[0]: row for row in found}
    for short, gm_id, area in (("n_1to1_small", first, 1.0), ("n_1to4_small", second, math.sqrt(1.25))):
        assert by_cell[f"gal_mirror_{short}"][3] == gm_id
        assert by_cell[f"gal_mirror_{short}"][4] == pytest.approx(100 * gm_id * 0.007 * area)


def test_a_missing_run_without_mismatch_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="cannot be read"):
        hand(tmp_path, ALL_TERMS)


@pytest.mark.parametrize("value, message", [(None, "gm_id_p_1to1_large missing"), ("nan", "is not a number"),
                                            ("abc", "is not a number"), ("0", "is not positive"),
                                            ("-2.3", "is not positive")])
def test_a_missing_or_garbled_gm_over_id_fails(tmp_path, value, message):
    line = "" if value is None else f"gm_id_p_1to1_large = {value}\n"
    nominal(tmp_path, re.sub(r"(?m)^gm_id_p_1to1_large = .*\n", line, NOMINAL))
    with pytest.raises(mismatch.MismatchError, match=message):
        hand(tmp_path, ALL_TERMS)


def test_a_mirror_missing_from_the_table_of_sizes_fails(tmp_path):
    nominal(tmp_path)
    sizes = mismatch.mirror_sizes()
    del sizes["gal_mirror_n_1to8_large"]
    with pytest.raises(mismatch.MismatchError, match="gal_mirror_n_1to8_large is no mirror"):
        hand(tmp_path, ALL_TERMS, sizes)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".param sg13g2_hv_pmos_delvto_mm  = 0.0045\n", ""), "sg13g2_hv_pmos_delvto_mm 0 times"),
    (lambda text: text + ".param sg13g2_hv_nmos_factuo_mm = 0.005\n", "sg13g2_hv_nmos_factuo_mm 2 times"),
    (lambda text: text.replace("= 0.007", "= 7mV"), "not a positive number"),
    (lambda text: text.replace("= 0.007", "= 0"), "not a positive number"),
])
def test_garbled_kit_parameters_fail(tmp_path, edit, message):
    library = tmp_path / mismatch.KIT_MISMATCH
    library.parent.mkdir(parents=True)
    library.write_text(edit((pathlib.Path(mismatch.os.environ["PDK_ROOT"]) / mismatch.KIT_MISMATCH).read_text()))
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.kit_mismatch(tmp_path)


def test_a_missing_kit_fails(tmp_path, monkeypatch):
    with pytest.raises(mismatch.MismatchError, match="cannot be read"):
        mismatch.kit_mismatch(tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(mismatch.MismatchError, match="PDK_ROOT is not set"):
        mismatch.kit_mismatch()


def test_a_mirror_far_from_its_hand_figure_fails_the_command(tmp_path, capsys):
    """Two equal samples give every mirror a deviation of 0."""
    runs(tmp_path, "mirror", 2)
    assert mismatch.main(["--no-run", "--build", str(tmp_path), "--samples", "2", "--benches", "mirror"]) == 1
    out = capsys.readouterr().out
    assert "| gal_mirror_n_1to1_small | 2, 2 | 4.82 | 3.375 | 3.438 | 0.000 | 0.00 |" in out
    assert len(re.findall(r"(?m)^mismatch: gal_mirror_\w+: standard deviation 0.000 % against .* outside", out)) == 12
