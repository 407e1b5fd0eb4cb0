import importlib.util
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from walledcap.sar import loop, metrics, schedule

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_bench)

VREF = 2.0
START_LIMIT_V = 1e-3        # first reading against vref/2
RETURN_LIMIT_LSB = 0.05     # toggle against return
UNIT_FF = 1.5 * 2.5 * 2.5 + 0.040 * 2 * (2.5 + 2.5)     # cap_cmim 2.5 um x 2.5 um, typical: 9.775 fF


def plates_from(own, cross, vref=VREF, start=None, back=None):
    """Top-plate readings that the edges of the bench would give for these weights. start holds
    a side's first reading where it is not vref/2, back a group's own weight on its return edge
    where that differs from its toggle's."""
    start = {"p": vref / 2, "n": vref / 2} | (start or {})
    back = back or {}
    plates = {s: [start[s]] for s in "pn"}
    for k, edge in enumerate(loop_bench.edges()):
        step = edge.direction * vref
        weight = own[edge.side][edge.group]
        if k % 2 == 1:
            weight = back.get((edge.group, edge.side), weight)
        moved = {edge.side: weight * step, loop_bench.OTHER[edge.side]: cross[edge.side][edge.group] * step}
        for s in "pn":
            plates[s].append(plates[s][-1] + moved[s])
    return {s: np.array(values) for s, values in plates.items()}


def made_up():
    """Weights of 0.98 x units/512 with 0.2 % spread, cross-coupling 0.4 % of each weight."""
    rng = np.random.default_rng(7)
    own = {s: {g: 0.98 * schedule.UNITS[g] / 512 * (1 + rng.normal(0, 2e-3)) for g in loop_bench.SWITCHED}
           for s in "pn"}
    cross = {s: {g: 4e-3 * own[s][g] for g in loop_bench.SWITCHED} for s in "pn"}
    return own, cross


def unequal_sides(smaller):
    """Steps of the extracted dac_array's sides (5005 fF of devices a side, 26.4 fF between the
    top plates), with the side named smaller carrying the 45.1 fF top plate to ground and the
    other the 22.9 fF."""
    ground = {smaller: 45.1, loop_bench.OTHER[smaller]: 22.9}
    total = {s: 5005.0 + ground[s] + 26.4 for s in "pn"}
    own = {s: {g: 5005.0 * schedule.UNITS[g] / 512 / total[s] for g in loop_bench.SWITCHED} for s in "pn"}
    cross = {s: {g: own[s][g] * 26.4 / total[loop_bench.OTHER[s]] for g in loop_bench.SWITCHED} for s in "pn"}
    return own, cross


def log_of(plates, t_last=None):
    lines = [f"v{s}_{k:02d} = {plates[s][k]:.12e}" for k in range(len(plates["p"])) for s in "pn"]
    t_last = loop_bench.reading_ns(len(loop_bench.edges())) * 1e-9 if t_last is None else t_last
    return "\n".join(lines + [f"t_last = {t_last:.12e}", ""])


@pytest.fixture
def bench_environment(monkeypatch, tmp_path):
    told = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VREF": "2.0",
            "SIGNOFF_VDD": "3.3", "SIGNOFF_FS": "1e6", "SIGNOFF_SEED": "3"}
    for name, value in told.items():
        monkeypatch.setenv(name, value)


def printed(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_edges_toggle_each_group_from_its_sampling_state_and_back():
    plan = loop_bench.edges()
    assert len(plan) == 56
    for k in range(0, 56, 2):
        toggle, back = plan[k], plan[k + 1]
        assert (toggle.group, toggle.side) == (back.group, back.side) and toggle.direction == -back.direction
        assert toggle.direction == (-1 if schedule.SAMPLE_STATE[toggle.group] == 1 else 1)


def test_deck_holds_the_ports_the_sampling_state_and_one_thread():
    text = loop_bench.deck("/h/header.spice", "/h/cells.spice", 2.0, 3.3)
    lines = text.splitlines()
    assert '.include "/h/header.spice"' in lines and '.include "/h/cells.spice"' in lines
    instance = next(line for line in lines if line.startswith("Xdac ")).split()
    assert instance[1:] == list(loop_bench.PORTS) + ["dac"]
    assert instance[5:8] == ["ctl_c1a_p", "ctl_c1b_p", "ctl_c2a_p"] and instance[-2] == "ctl_c9_n"
    assert ".ic v(dacp)=1 v(dacn)=1" in lines and "set num_threads=1" in lines
    assert not any(" uic" in line for line in lines)
    # ctl low puts vref: the a halves and C6..C9 start at 0, the b halves at vdd
    start = {line.split()[1]: line.split("pwl(")[1].split()[1] for line in lines if line.startswith("Vctl_")}
    assert start["ctl_c1a_p"] == "0" and start["ctl_c6_n"] == "0" and start["ctl_c3b_p"] == "3.3"
    assert len(start) == 28
    printed_names = [name for line in lines if line.startswith("print ") for name in line.split()[1:]]
    assert len(printed_names) == len(set(printed_names)) == 2 * 57 + 1
    assert not any(line.startswith("meas") for line in lines)


def test_weights_and_loop_inputs_of_a_made_up_step_table():
    own, cross = made_up()
    w = loop_bench.weights(loop_bench.edges(), plates_from(own, cross), VREF)
    for s in "pn":
        for g in loop_bench.SWITCHED:
            assert w.own[s][g] == pytest.approx(own[s][g], rel=1e-9)
            assert w.cross[s][g] == pytest.approx(cross[s][g], rel=1e-6)
    assert w.return_diff < 1e-12
    units_p, units_n, c_top_p, c_top_n = loop_bench.loop_inputs(w.own)
    for s, units, c_top in (("p", units_p, c_top_p), ("n", units_n, c_top_n)):
        assert units["Cd"] == 1 / 512
        assert c_top == pytest.approx(1 - sum(own[s].values()) - 1 / 512, abs=1e-12)
        converter = loop.Converter(units_p=units_p, units_n=units_n, c_top_p=c_top_p, c_top_n=c_top_n)
        # the loop moves a plate by c_g dV / (sum of c + c_top). That denominator is 1, so each
        # group's step in the loop is the measured one.
        shares = converter.units_p if s == "p" else converter.units_n
        c_top_side = converter.c_top_p if s == "p" else converter.c_top_n
        assert sum(shares.values()) + c_top_side == pytest.approx(1.0, abs=1e-12)
        assert all(shares[g] == pytest.approx(own[s][g], rel=1e-9) for g in loop_bench.SWITCHED)
        assert converter.alpha(s) == pytest.approx(sum(own[s].values()) + 1 / 512, abs=1e-12)


def test_the_loop_on_measured_steps_finds_a_c2a_unit_short():
    """C2a one unit short on the p side: the steps of that array, through the weights and
    loop_inputs, give the DNL of the loop on unit counts to 1e-6 LSB."""
    units_p = dict(schedule.UNITS, C2a=63)
    total = {"p": sum(units_p.values()), "n": 512}
    own = {"p": {g: units_p[g] / total["p"] for g in loop_bench.SWITCHED},
           "n": {g: schedule.UNITS[g] / total["n"] for g in loop_bench.SWITCHED}}
    zero = {s: {g: 0.0 for g in loop_bench.SWITCHED} for s in "pn"}
    w = loop_bench.weights(loop_bench.edges(), plates_from(own, zero), VREF)
    measured = loop.Converter(*loop_bench.loop_inputs(w.own))
    counted = loop.Converter(units_p=units_p)
    dnl = {name: metrics.dnl_inl(metrics.transitions_vec(converter.convert_d, -2.1, 2.1))[0]
           for name, converter in (("measured", measured), ("counted", counted))}
    assert dnl["measured"][575] == pytest.approx(-0.924, abs=0.05)      # dnl[575] is code 576
    assert np.max(np.abs(dnl["measured"] - dnl["counted"])) < 1e-6


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("vp_10 = ", "vq_10 = "), "vp_10 missing"),
    (lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("vn_56")), "vn_56 missing"),
    (lambda t: re.sub(r"(?m)^vp_03 = .*$", "vp_03 = nan", t), "vp_03 is not a finite"),
    (lambda t: re.sub(r"(?m)^vn_20 = .*$", "vn_20 = 1.0e+00,0.0", t), "vn_20 is not a finite"),
    (lambda t: t + "Error: no such vector v(dacp)\n", "ngspice: Error"),
    (lambda t: t + "doAnalyses: TRAN:  Timestep too small\n", "ngspice: .*Timestep too small"),
    (lambda t: t.replace("t_last = ", "t_last = 9"), "the last reading sits"),
    (lambda t: t + "vp_05 = 1.0e+00\n", "vp_05 printed twice"),
    (lambda t: "t_last = 4.559e-06\n" + t, "t_last printed twice"),
])
def test_a_missing_or_garbled_reading_fails(edit, message):
    own, cross = made_up()
    text = log_of(plates_from(own, cross))
    assert loop_bench.readings(text)["p"].size == 57
    with pytest.raises(loop_bench.BenchError, match=message):
        loop_bench.readings(edit(text))


def test_weights_the_loop_cannot_take_fail():
    own, _ = made_up()
    with pytest.raises(loop_bench.BenchError, match="not positive"):
        loop_bench.loop_inputs({"p": dict(own["p"], C9=-1e-3), "n": own["n"]})
    with pytest.raises(loop_bench.BenchError, match="more than the whole side"):
        loop_bench.loop_inputs({"p": {g: v * 1.05 for g, v in own["p"].items()}, "n": own["n"]})


@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_first_reading_past_the_start_limit_fails(side, sign):
    own, cross = made_up()
    limit = START_LIMIT_V
    loop_bench.check_start(plates_from(own, cross, start={side: VREF / 2 + sign * 0.99 * limit}), VREF)
    message = f"{loop_bench.TOPS[side]} read .* within 1 mV: the .ic did not hold"
    with pytest.raises(loop_bench.BenchError, match=message):
        loop_bench.check_start(plates_from(own, cross, start={side: VREF / 2 + sign * 1.01 * limit}), VREF)


def returned(side, group, fraction):
    """Weights of a made-up table whose group's return edge differs from its toggle by fraction of
    RETURN_LIMIT_LSB (negative: the return is the smaller)."""
    own, cross = made_up()
    shift = fraction * RETURN_LIMIT_LSB / 512
    plates = plates_from(own, cross, back={(group, side): own[side][group] + shift})
    return loop_bench.weights(loop_bench.edges(), plates, VREF)


@pytest.mark.parametrize("side, group", [("p", "C9"), ("n", "C1a")])
@pytest.mark.parametrize("sign", [1, -1])
def test_a_toggle_and_its_return_past_the_return_limit_fail(side, group, sign):
    inside = returned(side, group, sign * 0.99)
    assert inside.return_diff * 512 == pytest.approx(0.99 * RETURN_LIMIT_LSB, rel=1e-6)
    loop_bench.check_return(inside)
    with pytest.raises(loop_bench.BenchError, match="differ by 0.0505 LSB"):
        loop_bench.check_return(returned(side, group, sign * 1.01))


@pytest.mark.parametrize("fraction, code", [(0.99, 0), (1.01, 1)])
@pytest.mark.parametrize("limit", ["start", "return"])
def test_main_exits_non_zero_only_past_each_limit(limit, fraction, code, bench_environment, monkeypatch, capsys):
    own, cross = made_up()
    if limit == "start":
        plates = plates_from(own, cross, start={"n": VREF / 2 - fraction * START_LIMIT_V})
        message = "the .ic did not hold"
    else:
        shift = fraction * RETURN_LIMIT_LSB / 512
        plates = plates_from(own, cross, back={("C4b", "p"): own["p"]["C4b"] + shift})
        message = "the drivers have not settled"
    monkeypatch.setattr(loop_bench, "simulate", lambda *a: log_of(plates))
    assert loop_bench.main() == code
    told = capsys.readouterr()
    if code:
        assert told.out == "" and message in told.err
    else:
        assert told.err == "" and "dnl_lsb" in printed(told.out)


@pytest.mark.parametrize("smaller", ["p", "n"])
def test_the_smaller_side_sets_alpha_and_the_sine_amplitude(smaller, bench_environment, monkeypatch, capsys):
    own, cross = unequal_sides(smaller)
    monkeypatch.setattr(loop_bench, "simulate", lambda *a: log_of(plates_from(own, cross)))
    sines = []
    make = loop_bench._converter

    def recording(*args, **kwargs):
        converter = make(*args, **kwargs)
        if converter.noise_rms > 0:
            convert = converter.convert_d

            def convert_d(d, vcm=None, rng=None):
                sines.append(np.array(d))
                return convert(d, vcm, rng)

            converter.convert_d = convert_d
        return converter

    monkeypatch.setattr(loop_bench, "_converter", recording)
    assert loop_bench.main() == 0
    figures = printed(capsys.readouterr().out)
    alpha = {s: sum(own[s][g] - cross[s][g] for g in loop_bench.SWITCHED) + 1 / 512 for s in "pn"}
    assert alpha[smaller] < alpha[loop_bench.OTHER[smaller]] - 3e-3
    assert figures["alpha"] == pytest.approx(alpha[smaller], abs=1e-6)
    assert figures[f"alpha_{smaller}"] == figures["alpha"]
    plan = metrics.coherent_input(loop_bench.SINE_SAMPLES, schedule.N_BITS, loop_bench.SINE_FRACTION, 1e6)
    amplitude = alpha[smaller] * VREF * 10 ** (loop_bench.SINE_DBFS / 20)
    assert len(sines) == 1
    assert np.allclose(sines[0], amplitude * np.sin(plan.phase_rad), rtol=1e-9, atol=1e-9)


def test_a_garbled_log_or_a_nan_figure_exits_non_zero(bench_environment, monkeypatch):
    monkeypatch.setattr(loop_bench, "simulate", lambda *a: "vp_00 = 1.0\n")
    assert loop_bench.main() == 1
    own, cross = made_up()
    monkeypatch.setattr(loop_bench, "simulate", lambda *a: log_of(plates_from(own, cross)))
    monkeypatch.setattr(loop_bench, "converter_figures", lambda *a: {"dnl_lsb": math.nan})
    assert loop_bench.main() == 1


def test_the_seed_draws_the_offsets():
    zero, _ = loop_bench.comparators(None)
    assert np.all(zero == 0)
    first, _ = loop_bench.comparators(11)
    again, _ = loop_bench.comparators(11)
    other, _ = loop_bench.comparators(12)
    assert np.all(first == again) and np.any(first != other) and 1e-3 < np.std(np.r_[first, other]) < 1e-2


C_TOP_GND_FF = 40.0     # each top plate to vss
C_TOP_PN_FF = 20.0      # dacp to dacn


def standin_dac():
    """A .subckt dac with the cell's ports: for each group a cap_cmim of m = units, a driver of
    the kit's sg13_hv_pmos (vref to the bottom plate) and sg13_hv_nmos (bottom plate to vss) at
    dac_driver's sizes, Cd on vss, and top-plate capacitors to vss and between the plates."""
    lines = [".subckt dac " + " ".join(loop_bench.PORTS)]
    for s, top in loop_bench.TOPS.items():
        for g in schedule.GROUPS:
            bottom = "vss" if g == "Cd" else f"bot_{g.lower()}_{s}"
            lines.append(f"XC_{g}_{s} {top} {bottom} cap_cmim w=2.5e-6 l=2.5e-6 m={schedule.UNITS[g]}")
            if g != "Cd":
                lines.append(f"XP_{g}_{s} {bottom} ctl_{g.lower()}_{s} vref vref sg13_hv_pmos w=6u l=0.40u ng=4")
                lines.append(f"XN_{g}_{s} {bottom} ctl_{g.lower()}_{s} vss vss sg13_hv_nmos w=2u l=0.45u ng=2")
        lines.append(f"Cgnd_{s} {top} vss {C_TOP_GND_FF}f")
    lines += [f"Cpn dacp dacn {C_TOP_PN_FF}f", ".ends dac", ""]
    return "\n".join(lines)


def test_standin_weights_at_tt_against_the_hand_figure(tmp_path):
    """w_g = units x 9.775 fF / (512 x 9.775 fF + 40 fF + 20 fF) within 0.5 %, and the other
    plate moved by w_g x 20 fF / (the same total) within 0.5 % (the bottom plates swing the full
    vref). The run must also pass its own checks and print every figure."""
    assert shutil.which("ngspice"), "ngspice is not on PATH: the bench cannot run"
    kit = pathlib.Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    (tmp_path / "header.spice").write_text(
        f".lib {kit}/models/cornerMOShv.lib mos_tt\n.lib {kit}/models/cornerCAP.lib cap_typ\n.temp 27\n")
    (tmp_path / "cells.spice").write_text(standin_dac())
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    env = {k: v for k, v in os.environ.items() if k != "SPICE_USERINIT_DIR"} | {
        "PDK": "ihp-sg13g2", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "1", "SIGNOFF_VREF": "2.0", "SIGNOFF_FS": "1e6"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    out = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}
    total_ff = 512 * UNIT_FF + C_TOP_GND_FF + C_TOP_PN_FF
    for s in "pn":
        for g in loop_bench.SWITCHED:
            hand = schedule.UNITS[g] * UNIT_FF / total_ff * 512
            assert out[f"w_{g.lower()}_{s}_lsb"] == pytest.approx(hand, rel=5e-3), (g, s)
            assert out[f"x_{g.lower()}_{s}_lsb"] == pytest.approx(hand * C_TOP_PN_FF / total_ff, rel=5e-3), (g, s)
    # the folded weights w - x add up to 512 U / T x (1 - C_pn / T), T the side's total
    assert out["alpha"] == pytest.approx(512 * UNIT_FF / total_ff * (1 - C_TOP_PN_FF / total_ff), rel=1e-3)
    assert out["dnl_lsb"] < 0.01 and out["inl_lsb"] < 0.01 and out["enob_bits"] > 9.0
    assert {"sfdr_db", "sndr_db", "dnl_own_lsb", "inl_own_lsb", "w_return_diff_lsb"} <= set(out)


def test_a_failed_simulation_exits_non_zero(tmp_path):
    """A netlist without the dac cell: ngspice stops, the bench exits 1."""
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "cells.spice").write_text("* no dac here\n")
    env = {k: v for k, v in os.environ.items() if k != "SPICE_USERINIT_DIR"} | {
        "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "3.3", "SIGNOFF_SEED": "",
        "SIGNOFF_VREF": "2.0", "SIGNOFF_FS": "1e6"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and done.stdout == ""
    assert "loop: " in done.stderr
