"""benches/dac_settle.py: the edges and the deck, the readings of the ngspice log, and one run
on a stand-in dac of kit devices against a hand estimate of one group's two edges."""

import importlib.util
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from walledcap import bench
from walledcap.sar import schedule

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ds = load("dac_settle", ROOT / "benches" / "dac_settle.py")
driver_sizes = load("driver_sizes", ROOT / "cells" / "driver_sizes.py")

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice")
UNIT_FF = 1.5 * 2.5 * 2.5 + 0.040 * 2 * (2.5 + 2.5)     # cap_cmim 2.5 um x 2.5 um, typical: 9.775 fF


def settled_values(times_ns=None, left_v=1e-5):
    """Readings of a run in which edge k settles times_ns[k] after its start (20 ns each by
    default) and every plate ends left_v from its rail."""
    plan = ds.edges()
    times_ns = times_ns or [20.0] * len(plan)
    values = {}
    for k, t in enumerate(times_ns):
        values[f"last_{k:02d}"] = (ds.edge_start_ns(k) + t) * 1e-9
        values[f"left_{k:02d}"] = left_v
    return values


def log_of(values):
    return "\n".join(f"{name} = {value:.12e}" for name, value in values.items()) + "\n"


def test_edges_switch_each_plate_away_from_its_sampling_level_and_back():
    plan = ds.edges()
    assert len(plan) == 56 and len({e.plate for e in plan}) == 28
    groups = {g.lower(): g for g in schedule.GROUPS}
    for k in range(0, 56, 2):
        away, back = plan[k], plan[k + 1]
        assert away.plate == back.plate and away.rising != back.rising
        group = groups[away.plate.split("_")[0]]
        assert away.rising == (schedule.SAMPLE_STATE[group] == 0), away.plate
    assert plan[0].plate == "c1a_p" and not plan[0].rising
    assert plan[2].plate == "c1b_p" and plan[2].rising
    assert plan[-1].plate == "c9_n" and plan[-1].rising


def test_deck_holds_the_ports_the_sampling_state_and_one_meas_an_edge():
    lines = ds.deck("/h/header.spice", "/h/cells.spice", 2.0, 3.3).splitlines()
    x = next(line for line in lines if line.startswith("Xdac "))
    assert x.split()[1:] == list(ds.PORTS) + ["dac"] and x.split()[5] == "ctl_c1a_p" and x.split()[-2] == "ctl_c9_n"
    assert ".ic v(dacp)=1 v(dacn)=1" in lines and "set num_threads=1" in lines
    assert not any(" uic" in line for line in lines)
    start = {line.split()[1]: line.split("pwl(")[1].split()[1] for line in lines if line.startswith("Vctl_")}
    assert len(start) == 28
    assert start["ctl_c1a_p"] == "0" and start["ctl_c6_n"] == "0" and start["ctl_c3b_p"] == "3.3"
    meas = [line for line in lines if line.startswith("meas tran last_")]
    assert len(meas) == 56
    # c1a_p falls to vss first, then rises to vref; c1b_p the other way round
    assert meas[0] == "meas tran last_00 when to_vss_c1a_p=0.001 cross=last from=150n to=299n"
    assert meas[1] == "meas tran last_01 when to_vref_c1a_p=0.001 cross=last from=300n to=449n"
    assert meas[2].startswith("meas tran last_02 when to_vref_c1b_p=")
    assert "let to_vref_c5b_p = abs(v(xdac.c5b_p) - v(vref))" in lines
    # meas prints every reading, and a print of one would log it twice
    assert not any(line.startswith("print") for line in lines)


def test_every_edge_gives_its_figure_and_the_worst_in_both_orders():
    plan = ds.edges()
    index = {e.name: k for k, e in enumerate(plan)}
    early, late = index["settle_c5b_p_rise_ns"], index["settle_c4a_n_fall_ns"]
    assert early < late
    times = [20.0] * 56
    times[early], times[late] = 54.0, 53.0
    out = ds.settling(plan, settled_values(times))
    assert len([n for n in out if n.endswith("_rise_ns") or n.endswith("_fall_ns")]) == 56
    assert out["settle_c5b_p_rise_ns"] == pytest.approx(54.0)
    assert out["settle_c4a_n_fall_ns"] == pytest.approx(53.0)
    assert out["settle_max_ns"] == pytest.approx(54.0)
    assert out["settle_max_plate"] == 10 and out["settle_max_rising"] == 1

    times[early], times[late] = 53.0, 54.0
    out = ds.settling(plan, settled_values(times))
    assert out["settle_max_ns"] == pytest.approx(54.0)
    assert out["settle_max_plate"] == 21 and out["settle_max_rising"] == 0


@pytest.mark.parametrize("left_v, settled", [(1.001e-3, False), (0.999e-3, True)])
def test_a_plate_outside_the_band_at_the_step_s_end_fails(left_v, settled):
    values = settled_values()
    values["left_37"] = left_v
    if settled:
        assert ds.settling(ds.edges(), values)["settle_max_ns"] == pytest.approx(20.0)
    else:
        with pytest.raises(ds.BenchError, match="not settled in its step"):
            ds.settling(ds.edges(), values)


@pytest.mark.parametrize("after_start_ns", [-0.01, ds.STEP_NS])
def test_a_crossing_outside_the_step_fails(after_start_ns):
    times = [20.0] * 56
    times[5] = after_start_ns
    with pytest.raises(ds.BenchError, match="outside its step"):
        ds.settling(ds.edges(), settled_values(times))


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("last_10 = ", "lost_10 = "), "last_10 missing"),
    (lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("left_55")), "left_55 missing"),
    (lambda t: re.sub(r"(?m)^last_03 = .*$", "last_03 = nan", t), "last_03 is not a finite"),
    (lambda t: re.sub(r"(?m)^left_20 = .*$", "left_20 = 1.0e-05,0.0", t), "left_20 is not a finite"),
    (lambda t: t + "Error: measure  last_07  when(WHEN) : out of interval\n", "ngspice: Error: measure"),
    (lambda t: t + " meas tran last_07 when to_vss_c4b_p=0.001 cross=last from=1200n to=1349n failed!\n",
     "ngspice: meas tran last_07"),
    (lambda t: t + "doAnalyses: TRAN:  Timestep too small\n", "ngspice: .*Timestep too small"),
    (lambda t: t + "left_20 = 1.0e-05\n", "left_20 printed twice"),
    (lambda t: "last_00 = 1.7e-07\n" + t, "last_00 printed twice"),
])
def test_a_missing_or_garbled_reading_or_a_failed_measure_fails(edit, message):
    text = log_of(settled_values())
    assert len(ds.readings(text)) == 112
    with pytest.raises(ds.BenchError, match=message):
        ds.readings(edit(text))


@pytest.mark.parametrize("log", ["a = 1.0\na = 1.0\n", "a = 1.0\na = 2.0\n", "a = 2.0\nb = 3.0\na = 1.0\n",
                                 "a = 1.0\na = nan\n"])
def test_logged_values_refuses_a_name_printed_twice(log):
    with pytest.raises(bench.BenchError, match="reading a printed twice"):
        bench.logged_values(log, re.compile(r"^(\w+) = (\S+)$", re.M))


def test_logged_values_reads_each_name_once_and_skips_what_the_pattern_leaves():
    found = bench.logged_values("a = 1.0\nb = x\nc = 2.0\nc = 3.0\n", re.compile(r"^([ab]) = (\S+)$", re.M))
    assert found.keys() == {"a", "b"} and found["a"] == 1.0 and math.isnan(found["b"])


def test_a_garbled_log_or_an_unsettled_plate_exits_non_zero(monkeypatch, tmp_path, capsys):
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                        "SIGNOFF_VREF": "2.0", "SIGNOFF_VDD": "3.3"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(ds, "simulate", lambda *a: "last_00 = 1.7e-07\n")
    assert ds.main() == 1
    values = settled_values()
    values["left_12"] = 2e-3
    monkeypatch.setattr(ds, "simulate", lambda *a: log_of(values))
    assert ds.main() == 1
    assert "c4a_p falling: 2.000 mV" in capsys.readouterr().err
    monkeypatch.setattr(ds, "simulate", lambda *a: log_of(settled_values()))
    assert ds.main() == 0
    assert "settle_max_ns = 20.00" in capsys.readouterr().out


@pytest.mark.parametrize("name, value", [("SIGNOFF_VREF", ""), ("SIGNOFF_VDD", "3.3V"), ("SIGNOFF_DIR", None)])
def test_a_missing_or_garbled_setting_exits_non_zero(monkeypatch, tmp_path, capsys, name, value):
    for key, good in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                      "SIGNOFF_VREF": "2.0", "SIGNOFF_VDD": "3.3"}.items():
        monkeypatch.setenv(key, good)
    if value is None:
        monkeypatch.delenv(name)
    else:
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(ds, "simulate", lambda *a: log_of(settled_values()))
    assert ds.main() == 1
    assert name in capsys.readouterr().err


def test_an_ngspice_run_past_its_time_out_fails(monkeypatch, tmp_path):
    def hang(*args, **kwargs):
        raise subprocess.TimeoutExpired(args[0], kwargs["timeout"])
    monkeypatch.setattr(bench.subprocess, "run", hang)
    with pytest.raises(ds.BenchError, match=f"longer than {ds.NGSPICE_TIMEOUT_S} s"):
        ds.simulate(tmp_path, "h", "n", 2.0, 3.3)


# stand-in dac of kit devices: the dac's driver sizes, the same wiring load on every plate

WIRING_FF = 155.0
C_TOP_GND_FF = 40.0
C_TOP_PN_FF = 20.0


def driver_of(group):
    """(nMOS, pMOS) instance parameters of the group's driver in the dac."""
    sizes = driver_sizes.DRIVERS[driver_sizes.driver_size(schedule.UNITS[group])]
    return tuple(f"w={w:g}u l={l:g}u ng={ng}" for w, l, ng in sizes)


def standin_dac(drivers=True):
    """A .subckt dac with the cell's ports: for each group a cap_cmim of m = units, WIRING_FF
    from its bottom plate to vss and a driver of kit devices (or, with drivers=False, 1 kOhm
    to vss in its place)."""
    lines = [".subckt dac " + " ".join(ds.PORTS)]
    for side, top in (("p", "dacp"), ("n", "dacn")):
        for group in schedule.GROUPS:
            plate = f"{group.lower()}_{side}"
            bottom = "vss" if group == "Cd" else plate
            lines.append(f"XC_{plate} {top} {bottom} cap_cmim w=2.5e-6 l=2.5e-6 m={schedule.UNITS[group]}")
            if group == "Cd":
                continue
            if drivers:
                n, p = driver_of(group)
                lines.append(f"XP_{plate} {plate} ctl_{plate} vref vref sg13_hv_pmos {p}")
                lines.append(f"XN_{plate} {plate} ctl_{plate} vss vss sg13_hv_nmos {n}")
            else:
                lines.append(f"R_{plate} {plate} vss 1k")
            lines.append(f"Cw_{plate} {plate} vss {WIRING_FF}f")
        lines.append(f"Cgnd_{side} {top} vss {C_TOP_GND_FF}f")
    lines += [f"Cpn dacp dacn {C_TOP_PN_FF}f", ".ends dac", ""]
    return "\n".join(lines)


def kit_folder(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH: the bench cannot run"
    assert KIT.is_dir(), f"no kit models in {KIT}"
    (tmp_path / "header.spice").write_text(
        f".lib {KIT}/models/cornerMOShv.lib mos_tt\n.lib {KIT}/models/cornerCAP.lib cap_typ\n.temp 27\n")
    shutil.copy(KIT / ".spiceinit", tmp_path / ".spiceinit")
    return {k: v for k, v in os.environ.items() if k != "SPICE_USERINIT_DIR"} | {"PDK": "ihp-sg13g2"}


def ron_ohm(tmp_path, env, device, sizes):
    """On-resistance of one driver device at tt, 3.3 V with 1 mV across it at its rail, read
    as benches/ron.sp reads the switch: pMOS gate at 0 and source at vref, nMOS gate at vdd."""
    if device == "p":
        body = f"Vref vref 0 2.0\nVg g 0 0\nVout out 0 {2.0 - 1e-3}\nXM out g vref vref sg13_hv_pmos {sizes}\n"
    else:
        body = f"Vg g 0 3.3\nVout out 0 1e-3\nXM out g 0 0 sg13_hv_nmos {sizes}\n"
    deck = tmp_path / f"ron_{device}.sp"
    deck.write_text(f"* ron of one driver device\n.include header.spice\n{body}"
                    ".control\nset num_threads=1\nop\nprint abs(i(Vout))\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=env, capture_output=True, text=True,
                          timeout=60)
    current = float(re.search(r"abs\(i\(vout\)\)\s*=\s*(\S+)", done.stdout).group(1))
    return 1e-3 / current


def run_bench(tmp_path, env, netlist):
    (tmp_path / "cells.spice").write_text(netlist)
    env = env | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                 "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt",
                 "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "2.0"}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "dac_settle.py")], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_standin_c5b_p_against_the_hand_estimate(tmp_path):
    """C5b_p's two edges against Ron x (8 units + 155 fF) x ln(2 V / 1 mV), about 30 s.

    The drain current never exceeds Vds / Ron (the device carries less at the start of the
    edge than its small-signal Ron says), so the hand figure is a lower bound. The rising edge
    is the pMOS's and about three times slower than the falling one, so a swapped edge or a
    factor of 2 falls outside 1.0 to 1.5 times the hand figure."""
    env = kit_folder(tmp_path)
    done = run_bench(tmp_path, env, standin_dac())
    assert done.returncode == 0, done.stderr
    out = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}
    assert len(out) == 59
    n, p = driver_of("C5b")
    load_f = (schedule.UNITS["C5b"] * UNIT_FF + WIRING_FF) * 1e-15
    for edge, device, sizes in (("rise", "p", p), ("fall", "n", n)):
        hand_ns = ron_ohm(tmp_path, env, device, sizes) * load_f * math.log(2.0 / 1e-3) * 1e9
        figure = out[f"settle_c5b_p_{edge}_ns"]
        assert 1.0 * hand_ns < figure < 1.5 * hand_ns, (edge, figure, hand_ns)
    plate = ds.PLATES[int(out["settle_max_plate"]) - 1]
    edge = "rise" if out["settle_max_rising"] == 1 else "fall"
    assert out["settle_max_ns"] == out[f"settle_{plate}_{edge}_ns"] == max(out[e.name] for e in ds.edges())


def test_plates_that_never_leave_vss_fail_the_run(tmp_path):
    """Every plate tied to vss through 1 kOhm, no driver: the rising edges' measures find no
    crossing, and the bench exits 1 without a figure."""
    env = kit_folder(tmp_path)
    done = run_bench(tmp_path, env, standin_dac(drivers=False))
    assert done.returncode == 1 and done.stdout == ""
    assert re.search(r"dac_settle: ngspice failed.*: meas.* last_00 .*failed", done.stderr), done.stderr


def test_a_failed_simulation_exits_non_zero(tmp_path):
    """A netlist without the dac cell: ngspice stops, the bench exits 1."""
    env = kit_folder(tmp_path)
    done = run_bench(tmp_path, env, "* no dac here\n")
    assert done.returncode == 1 and done.stdout == ""
    assert "dac_settle: " in done.stderr
