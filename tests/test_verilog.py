"""The Verilog SAR logic against the behavioural loop (walledcap.sar.loop), through Icarus Verilog."""

import pathlib
import shutil
import subprocess

import pytest

from walledcap.sar import correction, loop, schedule

VERILOG = pathlib.Path(__file__).resolve().parents[1] / "verilog"
VREF = 2.0       # V, the loop's default
LSB_D = VREF / 2 ** (schedule.N_BITS - 1)   # LSB on d, V


def run_bench(tmp_path, top, sources, args=()):
    """Compile the bench with iverilog -g2012 into tmp_path and run it. Returns its stdout, and
    a missing tool, a compile error or an ERROR line fails the test."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH: the Verilog tests cannot run"
    binary = tmp_path / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(binary)]
                           + [str(VERILOG / s) for s in sources],
                           capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, f"iverilog failed:\n{build.stderr}"
    run = subprocess.run(["vvp", "-n", str(binary)] + list(args),
                         capture_output=True, text=True, timeout=60, cwd=tmp_path)
    assert run.returncode == 0, f"vvp failed:\n{run.stdout}\n{run.stderr}"
    assert "ERROR" not in run.stdout, run.stdout
    return run.stdout


def convert_verilog(tmp_path, pairs):
    """Codes of sar_logic for the (vinp, vinn) pairs, through tb/sar_tb.v and its ideal DAC."""
    converter = loop.Converter(vref=VREF)
    config = [repr(VREF)]
    # coarse levels in V, ascending, the same on both sides
    config += [" ".join(repr(float(v)) for v in converter.levels[c, "p"]) for c in (1, 2)]
    config += [" ".join(str(schedule.UNITS[g]) for g in schedule.GROUPS)]
    config += [" ".join(str(schedule.SAMPLE_STATE[g]) for g in schedule.GROUPS)]
    (tmp_path / "sar.cfg").write_text("\n".join(config) + "\n")
    (tmp_path / "inputs.txt").write_text("".join(f"{float(p)!r} {float(n)!r}\n" for p, n in pairs))
    out = tmp_path / "codes.txt"
    stdout = run_bench(tmp_path, "sar_tb", ["tb/sar_tb.v", "sar_logic.v", "correction.v"],
                       [f"+cfg={tmp_path / 'sar.cfg'}", f"+in={tmp_path / 'inputs.txt'}",
                        f"+out={out}"])
    assert out.exists(), f"the bench wrote no code file:\n{stdout}"
    lines = out.read_text().split()
    assert len(lines) == len(pairs), f"{len(lines)} codes for {len(pairs)} inputs:\n{stdout}"
    return [int(s) for s in lines]


def pair(d):
    """Input pair about the 1 V common mode for a differential input d (V)."""
    return 1.0 + d / 2, 1.0 - d / 2


def test_correction_table_matches_python(tmp_path):
    """All 32 cells of correction.v equal walledcap.sar.correction.TABLE."""
    stdout = run_bench(tmp_path, "correction_tb", ["tb/correction_tb.v", "correction.v"])
    cells = {}
    for line in stdout.splitlines():
        fields = line.split()
        if len(fields) == 4 and all(f.lstrip("-").isdigit() for f in fields):
            c, p, n, q = map(int, fields)
            cells[(c, p, n)] = q
    assert len(cells) == 32, f"the bench printed {len(cells)} of 32 cells:\n{stdout}"
    for (c, p, n), q in sorted(cells.items()):
        assert q == correction.TABLE[c][p][n], \
            f"cycle {c}, p = {p}, n = {n}: Verilog q = {q}, TABLE q = {correction.TABLE[c][p][n]}"


def test_ramp_all_codes_match_loop(tmp_path):
    """The centre of each of the 1024 code bins gives the loop's code, which is the ideal one."""
    bins = range(2 ** schedule.N_BITS)
    pairs = [pair((k - 512 + 0.5) * LSB_D) for k in bins]
    got = convert_verilog(tmp_path, pairs)
    converter = loop.Converter(vref=VREF)
    for k, (vinp, vinn), code in zip(bins, pairs, got):
        expected = int(converter.convert(vinp, vinn))
        assert code == expected, f"first difference at k = {k}, vinp = {vinp!r} V, vinn = {vinn!r} V: " \
                                 f"Verilog {code}, loop {expected}"
        assert expected == k, f"loop code {expected} for the centre of bin {k} (vinp = {vinp!r} V)"


def test_beyond_full_scale_clips(tmp_path):
    """|d| = 1.02 vref gives 0 and 1023, as the loop does."""
    pairs = [pair(-1.02 * VREF), pair(1.02 * VREF)]
    assert convert_verilog(tmp_path, pairs) == [0, 1023]
    converter = loop.Converter(vref=VREF)
    assert [int(converter.convert(p, n)) for p, n in pairs] == [0, 1023]
