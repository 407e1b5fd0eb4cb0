"""benches/loop.py: the weight arithmetic, the readings of the ngspice log, and one run of the
bench on a stand-in dac netlist of kit devices at tt against the hand figure."""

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
lb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lb)

VREF = 2.0
UNIT_FF = 1.5 * 2.5 * 2.5 + 0.040 * 2 * (2.5 + 2.5)     # cap_cmim 2.5 um x 2.5 um, typical: 9.775 fF


def plates_from(own, cross, vref=VREF, start=1.0):
    """Top-plate readings that the edges of the bench would give for these weights."""
    plates = {"p": [start], "n": [start]}
    for e in lb.edges():
        dv = e.direction * vref
        moved = {e.side: own[e.side][e.group] * dv, lb.OTHER[e.side]: cross[e.side][e.group] * dv}
        for s in ("p", "n"):
            plates[s].append(plates[s][-1] + moved[s])
    return {s: np.array(v) for s, v in plates.items()}


def made_up():
    """Weights of 0.98 x units/512 with 0.2 % spread, cross-coupling 0.4 % of each weight."""
    rng = np.random.default_rng(7)
    own = {s: {g: 0.98 * schedule.UNITS[g] / 512 * (1 + rng.normal(0, 2e-3)) for g in lb.SWITCHED} for s in "pn"}
    cross = {s: {g: 4e-3 * own[s][g] for g in lb.SWITCHED} for s in "pn"}
    return own, cross


def log_of(plates, t_last=None):
    lines = [f"v{s}_{k:02d} = {plates[s][k]:.12e}" for k in range(len(plates["p"])) for s in "pn"]
    t_last = lb.reading_ns(len(lb.edges())) * 1e-9 if t_last is None else t_last
    return "\n".join(lines + [f"t_last = {t_last:.12e}", ""])


def test_edges_toggle_each_group_from_its_sampling_state_and_back():
    plan = lb.edges()
    assert len(plan) == 56
    for k in range(0, 56, 2):
        a, b = plan[k], plan[k + 1]
        assert (a.group, a.side) == (b.group, b.side) and a.direction == -b.direction
        assert a.direction == (-1 if schedule.SAMPLE_STATE[a.group] == 1 else 1)


def test_deck_holds_the_ports_the_sampling_state_and_one_thread():
    text = lb.deck("/h/header.spice", "/h/cells.spice", 2.0, 3.3)
    lines = text.splitlines()
    assert '.include "/h/header.spice"' in lines and '.include "/h/cells.spice"' in lines
    x = next(line for line in lines if line.startswith("Xdac "))
    assert x.split()[1:] == list(lb.PORTS) + ["dac"]
    assert x.split()[5:8] == ["ctl_c1a_p", "ctl_c1b_p", "ctl_c2a_p"] and x.split()[-2] == "ctl_c9_n"
    assert ".ic v(dacp)=1 v(dacn)=1" in lines and "set num_threads=1" in lines
    assert not any(" uic" in line for line in lines)
    # ctl low puts vref: the a halves and C6..C9 start at 0, the b halves at vdd
    start = {line.split()[1]: line.split("pwl(")[1].split()[1] for line in lines if line.startswith("Vctl_")}
    assert start["ctl_c1a_p"] == "0" and start["ctl_c6_n"] == "0" and start["ctl_c3b_p"] == "3.3"
    assert len(start) == 28


def test_weights_and_loop_inputs_of_a_made_up_step_table():
    own, cross = made_up()
    w = lb.weights(lb.edges(), plates_from(own, cross), VREF)
    for s in "pn":
        for g in lb.SWITCHED:
            assert w.own[s][g] == pytest.approx(own[s][g], rel=1e-9)
            assert w.cross[s][g] == pytest.approx(cross[s][g], rel=1e-6)
    assert w.return_diff < 1e-12
    units_p, units_n, c_top_p, c_top_n = lb.loop_inputs(w.own)
    for s, units, c_top in (("p", units_p, c_top_p), ("n", units_n, c_top_n)):
        assert units["Cd"] == 1 / 512
        assert c_top == pytest.approx(1 - sum(own[s].values()) - 1 / 512, abs=1e-12)
        conv = loop.Converter(units_p=units_p, units_n=units_n, c_top_p=c_top_p, c_top_n=c_top_n)
        # the loop moves a plate by c_g dV / (sum of c + c_top): that denominator is 1, so each
        # group's step in the loop is the measured one
        c = conv.units_p if s == "p" else conv.units_n
        assert sum(c.values()) + (conv.c_top_p if s == "p" else conv.c_top_n) == pytest.approx(1.0, abs=1e-12)
        assert all(c[g] == pytest.approx(own[s][g], rel=1e-9) for g in lb.SWITCHED)
        assert conv.alpha(s) == pytest.approx(sum(own[s].values()) + 1 / 512, abs=1e-12)


def test_the_loop_on_measured_steps_finds_the_study_s_c2a_short():
    """C2a one unit short on the p side (the 2.5-bit/cycle study, section 6: DNL -0.924 LSB at code 576):
    the steps of that array, through the weights and loop_inputs, give the study's converter's
    DNL to 1e-6 LSB."""
    units_p = dict(schedule.UNITS, C2a=63)
    total = {"p": sum(units_p.values()), "n": 512}
    own = {"p": {g: units_p[g] / total["p"] for g in lb.SWITCHED},
           "n": {g: schedule.UNITS[g] / total["n"] for g in lb.SWITCHED}}
    zero = {s: {g: 0.0 for g in lb.SWITCHED} for s in "pn"}
    w = lb.weights(lb.edges(), plates_from(own, zero), VREF)
    mine = loop.Converter(*lb.loop_inputs(w.own))
    study = loop.Converter(units_p=units_p)
    T = {name: metrics.transitions_vec(c.convert_d, -2.1, 2.1) for name, c in (("mine", mine), ("study", study))}
    dnl = {name: metrics.dnl_inl(t)[0] for name, t in T.items()}
    assert dnl["mine"][575] == pytest.approx(-0.924, abs=0.05)      # dnl[575] is code 576
    assert np.max(np.abs(dnl["mine"] - dnl["study"])) < 1e-6


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("vp_10 = ", "vq_10 = "), "vp_10 missing"),
    (lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("vn_56")), "vn_56 missing"),
    (lambda t: re.sub(r"(?m)^vp_03 = .*$", "vp_03 = nan", t), "vp_03 is not a finite"),
    (lambda t: re.sub(r"(?m)^vn_20 = .*$", "vn_20 = 1.0e+00,0.0", t), "vn_20 is not a finite"),
    (lambda t: t + "Error: no such vector v(dacp)\n", "ngspice: Error"),
    (lambda t: t + "doAnalyses: TRAN:  Timestep too small\n", "ngspice: .*Timestep too small"),
    (lambda t: t.replace("t_last = ", "t_last = 9"), "the last reading sits"),
])
def test_a_missing_or_garbled_reading_fails(edit, message):
    own, cross = made_up()
    text = log_of(plates_from(own, cross))
    assert lb.readings(text)["p"].size == 57
    with pytest.raises(lb.BenchError, match=message):
        lb.readings(edit(text))


def test_weights_the_loop_cannot_take_fail():
    own, _ = made_up()
    with pytest.raises(lb.BenchError, match="not positive"):
        lb.loop_inputs({"p": dict(own["p"], C9=-1e-3), "n": own["n"]})
    with pytest.raises(lb.BenchError, match="more than the whole side"):
        lb.loop_inputs({"p": {g: v * 1.05 for g, v in own["p"].items()}, "n": own["n"]})


def test_a_garbled_log_or_a_nan_figure_exits_non_zero(monkeypatch, tmp_path):
    told = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_VREF": "2.0",
            "SIGNOFF_VDD": "3.3", "SIGNOFF_FS": "1e6", "SIGNOFF_SEED": "3"}
    for name, value in told.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(lb, "simulate", lambda *a: "vp_00 = 1.0\n")
    assert lb.main() == 1
    own, cross = made_up()
    monkeypatch.setattr(lb, "simulate", lambda *a: log_of(plates_from(own, cross)))
    monkeypatch.setattr(lb, "converter_figures", lambda *a: {"dnl_lsb": math.nan})
    assert lb.main() == 1


def test_the_seed_draws_the_offsets():
    zero, _ = lb.comparators(None)
    assert np.all(zero == 0)
    a, _ = lb.comparators(11)
    b, _ = lb.comparators(11)
    c, _ = lb.comparators(12)
    assert np.all(a == b) and np.any(a != c) and 1e-3 < np.std(np.r_[a, c]) < 1e-2


# ---- one run of the bench on a stand-in dac of kit devices (about 2 s) ----

C_TOP_GND_FF = 40.0     # each top plate to vss
C_TOP_PN_FF = 20.0      # dacp to dacn


def standin_dac():
    """A .subckt dac with the cell's ports: for each group a cap_cmim of m = units, a driver of
    the kit's sg13_hv_pmos (vref to the bottom plate) and sg13_hv_nmos (bottom plate to vss) at
    dac_driver's sizes, Cd on vss, and top-plate capacitors to vss and between the plates."""
    lines = [".subckt dac " + " ".join(lb.PORTS)]
    for s, top in lb.TOPS.items():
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
        for g in lb.SWITCHED:
            hand = schedule.UNITS[g] * UNIT_FF / total_ff * 512
            assert out[f"w_{g.lower()}_{s}_lsb"] == pytest.approx(hand, rel=5e-3), (g, s)
            assert out[f"x_{g.lower()}_{s}_lsb"] == pytest.approx(hand * C_TOP_PN_FF / total_ff, rel=5e-3), (g, s)
    # alpha on d: the folded weights w - x add up to 512 U / T x (1 - C_pn / T).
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
