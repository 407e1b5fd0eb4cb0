"""Corners of the analog core's specification (signoff/sar_core.limits.toml), and a runner that
makes a stand-alone ngspice deck of a bench with the kit's corner libraries, the sizing
subcircuits (cells.sp, sizes.sp), .temp, and {vdd} and {vref} as .params."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"

# name: (process, vdd in V, temperature in C, cap corner)
CORNERS = {
    "tt_3v3_27": ("tt", 3.3, 27, "cap_typ"),
    "ss_2v7_125": ("ss", 2.7, 125, "cap_wcs"),
    "ss_2v7_m40": ("ss", 2.7, -40, "cap_wcs"),
    "ff_3v6_m40": ("ff", 3.6, -40, "cap_bcs"),
    "ff_3v6_125": ("ff", 3.6, 125, "cap_bcs"),
}
VREF = 2.0


def header(corner, sizes=None):
    process, vdd, temp, cap = CORNERS[corner]
    lines = [
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".param vdd={vdd} vref={VREF}",
        f".include {HERE / 'sizes.sp'}",
    ]
    if sizes:
        lines.append(".param " + " ".join(f"{k}={v}" for k, v in sizes.items()))
    lines += [f".include {HERE / 'cells.sp'}", f".temp {temp}"]
    return "\n".join(lines) + "\n"


def run(deck_text, corner, sizes=None):
    """Run a bench deck stand-alone at a corner. Returns {figure: value} of its 'name = number' lines."""
    title, rest = deck_text.split("\n", 1)
    text = title + "\n" + header(corner, sizes) + rest
    with tempfile.TemporaryDirectory() as folder:
        init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        (Path(folder) / ".spiceinit").write_text(init.read_text())
        (Path(folder) / "deck.sp").write_text(text)
        env = dict(os.environ, PDK="ihp-sg13g2")
        out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                             capture_output=True, text=True, timeout=600).stdout
    figures = {}
    for match in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", out, re.M):
        figures[match.group(1)] = float(match.group(2))
    for match in re.finditer(r"^(\w+)\s*=\s*[-+0-9.eE]+\s+at=\s*([-+0-9.eE]+)", out, re.M):
        figures[match.group(1) + "_at"] = float(match.group(2))
    if not figures:
        raise RuntimeError(out[-3000:])
    return figures


def bench(name):
    return (HERE.parent / f"{name}.sp").read_text()
