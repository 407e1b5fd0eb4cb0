"""The comparator's noise bench and the hand check of its two parts."""

import importlib.util
import math
import os
import pathlib
import re
import statistics

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FOUR_KT_27 = 4 * 1.380649e-23 * 300.15


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise = load("noise", ROOT / "benches" / "noise.py")
check = load("noise_check", ROOT / "benches" / "noise_check.py")


def case_netlists():
    return ((CASES / "noise_check_schematic.spice").read_text(), (CASES / "noise_check_extracted.spice").read_text())


PREAMP_CASE = ("input_p_a", "input_p_b", "input_n_a", "input_n_b", "load_a", "load_b", "fold_p_ref", "fold_p_out",
               "fold_n_ref", "fold_n_out")


def names(found):
    return {device: [entry[0] for entry in entries] for device, entries in found.items()}


# devices of the extracted netlist

def test_each_device_finds_its_extracted_units_with_drain_and_source_either_way():
    found = noise.units(*case_netlists(), PREAMP_CASE)
    assert names(found)["input_p_a"] == ["x10", "x11"] and names(found)["input_n_b"] == ["x22", "x23"]
    assert names(found)["fold_p_ref"] == ["x40", "x41"] and names(found)["fold_p_out"] == ["x42", "x43"]
    assert found["fold_p_out"][0] == ("x42", "vdd__label7xt10", "preamp_n__a_5_6t6", "sg13_hv_pmos")
    assert sorted(sum(names(found).values(), [])) == sorted(f"x{n}" for n in (10, 11, 12, 13, 20, 21, 22, 23, 30, 31,
                                                                                32, 33, 40, 41, 42, 43, 50, 51, 52, 53))


def test_the_schematic_as_its_own_netlist_gives_each_device_once_with_its_m():
    schematic, _ = case_netlists()
    found = noise.units(schematic, schematic, PREAMP_CASE)
    assert found["load_b"] == [("xmload_b", "preamp_n", "vss", "sg13_hv_nmos")]
    assert all(len(entries) == 1 for entries in found.values())


def test_a_continued_line_is_read_as_one_device():
    schematic, extracted = case_netlists()
    folded = extracted.replace(" w=3u l=0.5u pre_layout=0", "\n+ w=3u l=0.5u pre_layout=0")
    assert noise.units(schematic, folded, PREAMP_CASE) == noise.units(schematic, extracted, PREAMP_CASE)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("X11 ", "* X11 "), "1 units of input_p_a in the netlist, the schematic has 2"),
    (lambda text: text.replace(".ends", "X12b preamp_n inn tail_p vdd sg13_hv_pmos w=3u l=0.5u\n.ends"),
     "3 units of input_p_b"),
    (lambda text: text.replace("X10 preamp_p__a_1_2t0 inp__label0xt1 tail_p__a_3_4t0 vdd__label7xt1 sg13_hv_pmos ad=1.02p",
                               "X10 preamp_p__a_1_2t0 inp__label0xt1 tail_p__a_3_4t0 vdd__label7xt1 sg13_hv_pmos m=2 ad=1.02p"),
     "3 units of input_p_a"),
    (lambda text: text.replace("X52 preamp_p__a_1_2t6 fold_n__a_2_3t4 vdd__label7xt14 vdd__label7xt1 sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u",
                               "X52 preamp_p__a_1_2t6 fold_n__a_2_3t4 vdd__label7xt14 vdd__label7xt1 sg13_hv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.25u"),
     "1 units of fold_n_out"),
    (lambda text: text.replace("X30 preamp_p__a_1_2t2 preamp_p__a_1_2t3", "X30 preamp_p__a_1_2t2 preamp_n__a_1_2t3"),
     "1 units of load_a"),
    (lambda text: text.replace("w=1u l=4u", "w=1u l=4", 1), "1 units of load_a"),
    (lambda text: text.replace("l=4u", "", 1), "unreadable size"),
    (lambda text: text.replace("w=3u", "w=3x", 1), "unreadable size"),
])
def test_a_missing_extra_resized_rewired_or_garbled_unit_fails(edit, message):
    schematic, extracted = case_netlists()
    with pytest.raises(noise.bench.BenchError, match=message):
        noise.units(schematic, edit(extracted), PREAMP_CASE)


def test_a_schematic_without_a_wanted_device_fails():
    schematic, extracted = case_netlists()
    with pytest.raises(noise.bench.BenchError, match="xmload_b is not in the schematic netlist"):
        noise.units(schematic.replace("XMload_b ", "XMload_c "), extracted, PREAMP_CASE)


def test_the_bench_finds_every_latch_and_preamp_device_in_the_cells_schematic():
    schematic = ROOT / "build" / "netlist" / "comparator.spice"
    if not schematic.is_file():
        pytest.fail(f"{schematic} is missing: run make first")
    text = schematic.read_text()
    for wanted in (noise.LATCH, noise.PREAMP):
        assert set(noise.units(text, text, wanted)) == set(wanted)


# the noise currents

def test_the_amplitude_is_the_hand_figure():
    """4kT x 2/3 x 30 uS at 27 C over twice a grid step of 1 ns."""
    assert noise.amplitude(30e-6, 27, 1e-9) == pytest.approx(math.sqrt(FOUR_KT_27 * (2 / 3) * 30e-6 / 2e-9))


def grid_charge(generator, steps, step_s, draws=4000):
    """Charges of the linear interpolation from 0 at the window's start over steps grid steps."""
    values = generator.standard_normal((draws, steps)) * noise.amplitude(30e-6, 27, step_s)
    return (values[:, :-1].sum(axis=1) + values[:, -1] / 2) * step_s


def test_the_grids_charge_has_the_density_of_4kt_gamma_gm():
    """The charge that a source puts through a capacitor over a window has the variance S T / 2 of
    white noise of one-sided density S, here from 4000 draws of a 40 ns window."""
    charge = grid_charge(np.random.default_rng(7), 40, 1e-9)
    density = FOUR_KT_27 * (2 / 3) * 30e-6
    assert np.var(charge) == pytest.approx(density * 40e-9 / 2, rel=0.06)


@pytest.mark.parametrize("steps, kept", [(8, 29 / 32), (2, 5 / 8)])
def test_a_short_integration_keeps_n_less_three_quarters_over_n_of_the_variance(steps, kept):
    charge = grid_charge(np.random.default_rng(8), steps, 0.25e-9, draws=20000)
    density = FOUR_KT_27 * (2 / 3) * 30e-6
    assert np.var(charge) == pytest.approx(kept * density * steps * 0.25e-9 / 2, rel=0.04)


@pytest.mark.parametrize("regeneration_ns, step_ns", [(16.0, 1.0), (8.0, 1.0), (7.9, 0.9875), (2.0, 0.25)])
def test_the_grid_step_is_an_eighth_of_the_integration_and_at_most_1_ns(regeneration_ns, step_ns):
    assert noise.noise_step_ns(regeneration_ns) == pytest.approx(step_ns)


UNITS = {device: [(f"x{number}", f"{device}_d", f"{device}_s", "sg13_hv_pmos")] for number, device in enumerate(noise.LATCH)}
UNITS["latch_input_a"].append(("x90", "drain_p__1", "latch_source__2", "sg13_hv_pmos"))
GM = {(name, model): 20e-6 for entries in UNITS.values() for name, _, _, model in entries}


def source_values(line):
    pairs = re.findall(r"([\d.]+)n ([^\s)]+)", line.replace("\n+", " "))
    return [(float(time), float(value)) for time, value in pairs]


def test_one_source_across_each_unit_repeats_under_its_seed():
    lines = noise.noise_sources(UNITS, GM, 27, 3, 1, 10.0, 1.0)
    assert len(lines) == 8
    assert lines[0].startswith("Inoise_latch_input_a_0 latch_input_a_d latch_input_a_s pwl(")
    assert lines[1].startswith("Inoise_latch_input_a_1 drain_p__1 latch_source__2 pwl(")
    assert noise.noise_sources(UNITS, GM, 27, 3, 1, 10.0, 1.0) == lines
    assert noise.noise_sources(UNITS, GM, 27, 3, 2, 10.0, 1.0) != lines


def test_each_source_is_zero_outside_its_window_from_each_rise():
    values = source_values(noise.noise_sources(UNITS, GM, 27, 3, 1, 10.0, 1.0)[0])
    for cycle in range(3):
        start = noise.FIRST_RISE_NS + noise.PERIOD_NS * cycle
        inside = [value for time, value in values if start < time < start + 10.0]
        assert len(inside) == 9 and all(value != 0 for value in inside)
        assert dict(values)[start] == 0 and dict(values)[start + 10.0] == 0
    assert [time for time, _ in values] == sorted(time for time, _ in values)


def test_the_sources_go_inside_the_cells_subcircuit():
    text = ".subckt other a b\n.ends other\n.subckt comparator inp inn\nX1 a b c d sg13_hv_pmos\n.ends comparator\n"
    done = noise.with_sources(text, ["Inoise_a a b 0"])
    assert done.endswith("X1 a b c d sg13_hv_pmos\nInoise_a a b 0\n.ends comparator\n")
    with pytest.raises(noise.bench.BenchError, match="no .subckt comparator"):
        noise.with_sources(".subckt other a b\n.ends\n", ["Inoise_a a b 0"])


# the decisions

def test_the_sigma_of_two_known_fractions():
    normal = statistics.NormalDist()
    low, high = normal.cdf(-1.0), normal.cdf(1.0)
    assert noise.latch_sigma_mv(-0.1, 0.1, low, high) == pytest.approx(0.1)
    assert noise.latch_sigma_mv(0.0, 0.2, normal.cdf(-0.5), normal.cdf(0.5)) == pytest.approx(0.2)


@pytest.mark.parametrize("low, high, message", [
    (0.0, 0.8, "fraction of ones of 0"), (0.2, 1.0, "fraction of ones of 1"),
    (0.8, 0.2, "falls from 0.8 to 0.2"), (0.5, 0.5, "falls from 0.5 to 0.5")])
def test_a_fraction_at_an_end_or_one_that_does_not_rise_fails(low, high, message):
    with pytest.raises(noise.bench.BenchError, match=message):
        noise.latch_sigma_mv(-0.1, 0.1, low, high)


def test_a_fraction_just_inside_the_ends_gives_a_figure():
    assert noise.latch_sigma_mv(-0.1, 0.1, 0.01, 0.99) > 0


def test_the_fraction_counts_ones_and_unresolved_decisions():
    found = {"decision_1": 2.7, "decision_2": -2.7, "decision_3": 0.4, "decision_4": -0.1, "decision_5": 2.7}
    assert noise.fraction(found, 1, 4, 2.7) == (0.5, 2)
    assert noise.fraction(found, 2, 4, 2.7) == (0.5, 2)
    with pytest.raises(noise.bench.BenchError, match="decision_6 missing"):
        noise.fraction(found, 2, 5, 2.7)
    with pytest.raises(noise.bench.BenchError, match="decision_2 is not a finite"):
        noise.fraction(dict(found, decision_2=math.nan), 1, 4, 2.7)


def test_the_estimate_is_the_input_pairs_hand_figure():
    expected = 1e3 * math.sqrt(FOUR_KT_27 * (2 / 3) / (30e-6 * 12e-9)) / 2.5
    assert noise.estimate_mv([20e-6, 10e-6, 30e-6], 27, 12.0, 2.5) == pytest.approx(expected)


def test_the_parts_add_as_a_root_sum_of_squares():
    assert noise.combined_mv(0.3, 0.4) == pytest.approx(0.5)


# the decks

def test_the_preamp_deck_sums_each_devices_units_and_reads_gain_bandwidth_and_regeneration():
    schematic, extracted = case_netlists()
    preamp = noise.units(schematic, extracted, PREAMP_CASE)
    preamp = {device: preamp.get(device, [(f"xm{device}", "d", "s", "sg13_hv_pmos")]) for device in noise.PREAMP}
    deck, unit_list = noise.preamp_deck([".include h.spice"], 2.7, 1.0, 244.140625, UNITS, preamp)
    lines = deck.splitlines()
    assert "let gm_input_p_a_us = (@n.xdut.x10.nsg13_hv_pmos[gm] + @n.xdut.x11.nsg13_hv_pmos[gm]) * 1e6" in lines
    assert lines.index("op") < lines.index("print gm_input_p_a_us") < lines.index("setplot noise1")
    assert "noise v(xdut.preamp_p, xdut.preamp_n) Vid dec 50 244.141 1e+09" in lines
    assert "let preamp_gain = gain[0]" in lines and "print preamp_bandwidth_mhz" in lines
    assert "let marker = @n.xdut.x4.nsg13_hv_pmos[gm] + @n.xdut.x5.nsg13_hv_pmos[gm]" in lines
    assert len(unit_list) == 8 and sum(line.startswith("meas tran gm_unit_") for line in lines) == 8
    assert f"Ibias vdd ibias {noise.IBIAS}" in lines and "set num_threads=1" in lines


def test_the_trip_deck_checks_both_span_ends_before_it_bisects():
    deck = noise.trip_deck([".include h.spice"], 2.7, 1.0, 0.5e-3)
    lines = [line.strip() for line in deck.splitlines()]
    assert "alter @vid[dc] = 4.500000e-03" in lines and "alter @vid[dc] = -3.500000e-03" in lines
    assert lines.index("meas tran high_end_s when decision=v(half) rise=1 from=120.05n to=159.05n") < lines.index("repeat 8")
    assert any(line.startswith("meas tran low_end_s when") for line in lines)


def test_the_latch_deck_holds_a_warm_up_and_each_inputs_decisions():
    deck, cycles = noise.latch_deck([".include h.spice"], 2.7, 1.0, [-0.1e-3, 0.1e-3], 0.5)
    assert cycles == 1 + 2 * noise.DECISIONS
    lines = deck.splitlines()
    change = noise.FIRST_RISE_NS + noise.PERIOD_NS * (1 + noise.DECISIONS) - noise.PERIOD_NS / 2
    assert f"Vid id 0 pwl(0 -1.000000e-04 {change:.3f}n -1.000000e-04 {change + 0.2:.3f}n 1.000000e-04)" in lines
    assert any(line.startswith("tran 0.5n ") for line in lines)
    reads = [line for line in lines if line.startswith("meas tran decision_")]
    assert len(reads) == 2 * noise.DECISIONS
    assert reads[0] == f"meas tran decision_1 find decision at={noise.FIRST_RISE_NS + noise.PERIOD_NS + noise.READ_NS:.3f}n"


# the bench's figures from made-up runs

PREAMP_LOG = """trip_v = 6.8e-06
preamp_trip_mv = 6.8e-03
{gm}preamp_gain = 2.8
preamp_bandwidth_mhz = 40.0
preamp_output_mv = 0.56
regeneration_ns = 15.0
{units}"""
TRIP_LOG = "trip_mv = -1.3e-01\n"


def made_up_runs(monkeypatch, ones_low, ones_high):
    schematic, extracted = case_netlists()
    latch = {device: [(f"x{number}", "d", "s", "sg13_hv_pmos")] for number, device in enumerate(noise.LATCH)}
    preamp = {device: [(f"x{20 + number}", "d", "s", "sg13_hv_nmos")] for number, device in enumerate(noise.PREAMP)}
    monkeypatch.setattr(noise, "units", lambda _s, _n, wanted: latch if wanted == noise.LATCH else preamp)
    gm = "".join(f"gm_{device}_us = 10.0\n" for device in noise.PREAMP)
    units = "".join(f"gm_unit_{number} = 2.0e-05\n" for number in range(len(noise.LATCH)))

    def run(folder, name, text, timeout_s):
        if name == "noise_preamp":
            return PREAMP_LOG.format(gm=gm, units=units)
        if name == "noise_trip":
            return TRIP_LOG
        decisions = [-2.7] * noise.DECISIONS * 2
        for k in range(ones_low):
            decisions[k] = 2.7
        for k in range(ones_high):
            decisions[noise.DECISIONS + k] = 2.7
        return "".join(f"decision_{k + 1} = {value}\n" for k, value in enumerate(decisions))
    monkeypatch.setattr(noise.bench, "run", run)


def test_the_figures_of_made_up_runs(tmp_path, monkeypatch):
    made_up_runs(monkeypatch, 16, 84)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comparator inp inn\n.ends comparator\n")
    figures = noise.measure(tmp_path, [".include h.spice"], netlist, "", 2.7, 27, 1e6, 1, 1.0)
    assert figures["preamp_mv"] == pytest.approx(0.2)
    assert figures["trip_mv"] == pytest.approx(-0.13) and figures["noise_step_ns"] == pytest.approx(1.0)
    step = noise.estimate_mv([20e-6, 20e-6], 27, 15.0, 2.8)
    assert figures["latch_input_mv"] == pytest.approx(step)
    normal = statistics.NormalDist()
    assert figures["latch_mv"] == pytest.approx(2 * step / (normal.inv_cdf(0.84) - normal.inv_cdf(0.16)))
    assert figures["vn_rms_mv"] == pytest.approx(math.hypot(0.2, figures["latch_mv"]))
    assert figures["gm_latch_tail_us"] == pytest.approx(20.0) and figures["gm_load_a_us"] == pytest.approx(10.0)
    assert (tmp_path / "comparator_noisy.spice").read_text().count("Inoise_") == len(noise.LATCH)


def test_decisions_all_one_way_fail(tmp_path, monkeypatch):
    made_up_runs(monkeypatch, 0, 84)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comparator inp inn\n.ends comparator\n")
    with pytest.raises(noise.bench.BenchError, match="fraction of ones of 0"):
        noise.measure(tmp_path, [".include h.spice"], netlist, "", 2.7, 27, 1e6, 1, 1.0)


def test_the_command_without_its_settings_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert noise.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().out


# the hand check

def symmetric_gm(input_gm=100e-6, load=25e-6, mirror_out=5e-6, mirror_ref=5e-6, folded=10e-6):
    gm = {}
    for side in check.SIDES.values():
        gm.update({side["input"]: input_gm, side["load"]: load, side["mirror_out"]: mirror_out,
                   side["mirror_ref"]: mirror_ref, side["folded"]: folded})
    return gm


def test_the_preamps_hand_figure_of_a_symmetric_preamp():
    """2 x 4kT x 2/3 x 145 uS / (110 uS)^2 at 27 C, through a pole at 40 MHz, pi/2 x 40 MHz wide."""
    density = 2 * FOUR_KT_27 * (2 / 3) * 145e-6 / 110e-6 ** 2
    assert check.preamp_hand_mv(symmetric_gm(), 27, 40e6) == pytest.approx(1e3 * math.sqrt(density * math.pi / 2 * 40e6))


def test_a_mirror_gain_scales_the_folded_noise_and_signal():
    density = 2 * FOUR_KT_27 * (2 / 3) * (135e-6 + 4 * 15e-6) / 120e-6 ** 2
    assert check.preamp_density(symmetric_gm(mirror_out=10e-6), 27) == pytest.approx(density)


def test_the_latchs_hand_figure_of_equal_halves():
    """sqrt(4kT x 2/3 / (30 uS x 15 ns)) / 2.8 at 27 C."""
    expected = 1e3 * math.sqrt(FOUR_KT_27 * (2 / 3) / (30e-6 * 15e-9)) / 2.8
    assert check.latch_hand_mv([30e-6, 30e-6], 27, 15e-9, 2.8) == pytest.approx(expected)


@pytest.mark.parametrize("band, ratio, fails", [
    (check.PREAMP_RATIO, 1.001, False), (check.PREAMP_RATIO, 0.999, True),
    (check.PREAMP_RATIO, 1.599, False), (check.PREAMP_RATIO, 1.601, True),
    (check.LATCH_RATIO, 1.101, False), (check.LATCH_RATIO, 1.099, True),
    (check.LATCH_RATIO, 2.099, False), (check.LATCH_RATIO, 2.101, True)])
def test_a_ratio_past_either_end_of_its_band_fails(band, ratio, fails):
    message = check.judge("part", 0.3 * ratio, 0.3, band)
    assert (message is not None) == fails
    if fails:
        assert message.startswith("part: bench") and "outside" in message


@pytest.mark.parametrize("band", [check.PREAMP_RATIO, check.LATCH_RATIO])
def test_each_band_is_narrower_than_a_factor_of_2(band):
    low, high = band
    assert high / low < 2
    for ratio in (low, high):
        assert check.judge("part", 0.3 * ratio * 2, 0.3, band) is not None
        assert check.judge("part", 0.3 * ratio / 2, 0.3, band) is not None


@pytest.mark.parametrize("figure, hand", [(math.nan, 0.6), (0.8, math.nan), (math.inf, 0.6), (0.8, 0.0), (0.8, -0.6)])
def test_unusable_figures_fail(figure, hand):
    assert "no usable figures" in check.judge("part", figure, hand, check.PREAMP_RATIO)


def case_log():
    return (CASES / "noise_check_ss_2v7_125.log").read_text()


def test_the_case_log_meets_both_hand_figures():
    result = check.figures(check.readings(case_log()), check.temperature_of("ss_2v7_125"))
    assert check.messages(result) == []
    assert check.PREAMP_RATIO[0] < result["preamp_ratio"] < check.PREAMP_RATIO[1]
    assert check.LATCH_RATIO[0] < result["latch_ratio"] < check.LATCH_RATIO[1]


@pytest.mark.parametrize("name, scale", [("preamp_mv", 2.0), ("preamp_mv", 0.5), ("latch_mv", 2.0), ("latch_mv", 0.5),
                                         ("preamp_bandwidth_mhz", 4.0), ("preamp_bandwidth_mhz", 0.25),
                                         ("regeneration_ns", 4.0), ("regeneration_ns", 0.25), ("preamp_gain", 2.0)])
def test_a_factor_of_2_in_a_part_or_in_its_hand_figure_fails(name, scale):
    """A bandwidth or time off by 4, or a gain off by 2, moves a hand figure by a factor of 2."""
    text = re.sub(rf"(?m)^{name} = (\S+)$", lambda match: f"{name} = {float(match.group(1)) * scale:.6g}", case_log())
    found = check.readings(text)
    found["vn_rms_mv"] = math.hypot(found["preamp_mv"], found["latch_mv"])
    assert check.messages(check.figures(found, check.temperature_of("ss_2v7_125")))


@pytest.mark.parametrize("combined", [lambda p, l: p + l, lambda p, l: max(p, l), lambda p, l: math.hypot(p, l) * 1.001])
def test_a_total_that_is_not_the_root_sum_of_squares_fails(combined):
    found = check.readings(case_log())
    found["vn_rms_mv"] = combined(found["preamp_mv"], found["latch_mv"])
    assert any("root sum of squares" in message for message in check.messages(check.figures(found, 125)))


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"(?m)^gm_fold_p_ref_us = .*\n", "", text), "gm_fold_p_ref_us missing"),
    (lambda text: re.sub(r"(?m)^gm_load_b_us = .*$", "gm_load_b_us = 3.x", text), "gm_load_b_us is not a finite"),
    (lambda text: re.sub(r"(?m)^gm_load_b_us = .*$", "gm_load_b_us = 0", text), "gm_load_b_us is 0, not a positive"),
    (lambda text: re.sub(r"(?m)^latch_mv = .*$", "latch_mv = -0.1", text), "latch_mv is -0.1, not a positive"),
    (lambda text: text + "vn_rms_mv = 5.0e-01\n", "vn_rms_mv printed twice"),
    (lambda text: "noise: ngspice failed on noise_latch.sp, exit 1: Error: no such vector decision\n",
     "ngspice: noise: ngspice failed"),
])
def test_a_missing_garbled_repeated_or_failed_reading_fails(edit, message):
    with pytest.raises(check.CheckError, match=message):
        check.figures(check.readings(edit(case_log())), 125)


def test_an_unknown_corner_or_a_missing_limits_file_fails(tmp_path):
    with pytest.raises(check.CheckError, match="nokit_corner is not in"):
        check.temperature_of("nokit_corner")
    with pytest.raises(check.CheckError, match="no corners in"):
        check.temperature_of("tt_3v3_27", tmp_path / "none.toml")


def test_the_command_on_the_case_log_passes_and_on_a_missing_log_fails(tmp_path, capsys):
    assert check.main(["--log", str(CASES / "noise_check_ss_2v7_125.log")]) == 0
    out = capsys.readouterr().out
    assert re.search(r"(?m)^preamp_ratio = [\d.]+$", out) and re.search(r"(?m)^latch_ratio = [\d.]+$", out)
    assert check.main(["--log", str(tmp_path / "none.log")]) == 1
    assert "none.log is missing" in capsys.readouterr().out


# the preamp deck with ngspice, the kit's models and the schematic netlist

def test_the_preamp_deck_on_the_schematic_meets_its_hand_figure(tmp_path, monkeypatch):
    pdk_root = os.environ.get("PDK_ROOT")
    schematic = ROOT / "build" / "netlist" / "comparator.spice"
    if not pdk_root or not schematic.is_file():
        pytest.fail("PDK_ROOT or the schematic netlist is missing")
    kit = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (tmp_path / ".spiceinit").write_text((kit / ".spiceinit").read_text())
    text = schematic.read_text()
    latch, preamp = noise.units(text, text, noise.LATCH), noise.units(text, text, noise.PREAMP)
    head = [f".lib {kit}/models/cornerMOShv.lib mos_tt", ".temp 27", f".include {schematic}"]
    deck, _ = noise.preamp_deck(head, 3.3, 1.0, 1e6 / 4096, latch, preamp)
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    found = noise.bench.logged_values(noise.bench.run(tmp_path, "noise_preamp", deck, 300), noise.VALUE)
    gm = {device: found[f"gm_{device}_us"] * 1e-6 for side in check.SIDES.values() for device in side.values()}
    hand = check.preamp_hand_mv(gm, 27, found["preamp_bandwidth_mhz"] * 1e6)
    figure = found["preamp_output_mv"] / found["preamp_gain"]
    assert check.judge("preamp", figure, hand, check.PREAMP_RATIO) is None
    assert 2 < found["preamp_gain"] < 4 and 0.5 < found["regeneration_ns"] < 30
