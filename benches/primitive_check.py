"""The mirror and pair benches at one point each against a hand figure, on the schematic netlists
and the typical corner's models: a 1:4 mirror with one output unit 10 % wider, and pairs with
one half 2 % wider."""

import math
import os
import pathlib
import re
import sys
import tempfile

from walledcap import bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT = "ihp-sg13g2/libs.tech/ngspice"
NGSPICE = "ngspice"
NGSPICE_TIMEOUT_S = 120
VDD, TEMP = 3.3, 27

# A factor of 2 or a swapped sign lies far outside this band about the hand figure.
TOLERANCE = 0.2

# Each intact mirror and pair on the schematic must give zero, up to the solver's tolerance.
INTACT_MIRROR_PCT = 0.01
INTACT_PAIR_MV = 0.001

MIRROR_CASE = {"file": "mirror_n_1to4_small_wide_unit.spice", "name": "n_1to4_small", "ratio": 4, "wider": 0.10}

# The inp half (Mp) of each case is the wider one. An nMOS pair then needs vid < 0 to balance,
# since more gate voltage raises its current. A pMOS pair needs vid > 0.
PAIR_CASES = [
    {"file": "pair_n_row_small_wide_half.spice", "name": "n_row_small", "sign": -1, "wider": 0.02},
    {"file": "pair_p_row_small_wide_half.spice", "name": "p_row_small", "sign": +1, "wider": 0.02},
]
MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}

# The decks print their rows' figures ratio_err_pct and vos_mv once a cell, under one name. The
# check reads each cell's signed figure instead and leaves those lines out.
ROW_FIGURES = ("ratio_err_pct", "vos_mv")
VALUE = re.compile(rf"^\s*(?!(?:{'|'.join(ROW_FIGURES)})\s*=)(\w+)\s*=\s*(\S+)\s*$", re.M)


class CheckError(RuntimeError):
    pass


def gallery_cells():
    """{cell: netlist} of every mirror and pair of the gallery, from its table of sizes."""
    sys.path.insert(0, str(ROOT / "cells"))
    try:
        import gallery
    finally:
        sys.path.pop(0)
    return {name: gallery.netlist_of(name, kind, size) for name, (kind, size) in gallery.ITEMS.items()
            if kind in ("mirror", "pair")}


def planted(cells, cell, path):
    """cells with cell's netlist taken from the case file path, which must define that cell."""
    if cell not in cells:
        raise CheckError(f"{cell} is not a mirror or pair of the gallery")
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise CheckError(f"case {path} cannot be read: {error}") from None
    if not re.search(rf"(?m)^\.subckt {cell} ", text):
        raise CheckError(f"case {path} holds no .subckt {cell}")
    return {**cells, cell: text}


def header(folder):
    """The typical corner's model lines, and the kit's .spiceinit beside the decks."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    kit = pathlib.Path(pdk_root) / KIT
    try:
        (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text())
    except OSError as error:
        raise CheckError(f"no kit .spiceinit: {error}") from None
    return [f".lib {kit}/models/cornerMOShv.lib mos_tt", f".temp {TEMP}", f".param vdd={VDD}"]


def deck(bench_text, head, cells_path):
    """The bench's deck text with models, parameters and cells after its title line, as signoff
    runs it."""
    title, _, body = bench_text.partition("\n")
    return "\n".join([title, *head, f".include {cells_path}", body])


def with_op(bench_text, lines):
    """The bench's circuit with its .control block replaced by an operating point and lines."""
    circuit = bench_text.split(".control")[0]
    return circuit + "\n".join([".control", "set num_threads=1", "op", *lines, ".endc", ".end", ""])


def simulate(folder, name, text, head, cells):
    path = folder / f"{name}.cells.spice"
    path.write_text("\n".join(cells.values()))
    try:
        log = bench.run(folder, name, deck(text, head, path), NGSPICE_TIMEOUT_S, program=NGSPICE,
                        env=dict(os.environ, PDK="ihp-sg13g2"))
        return bench.logged_values(log, VALUE)
    except bench.BenchError as error:
        raise CheckError(str(error)) from None


def reading(found, name):
    try:
        return bench.reading(found, name)
    except bench.BenchError as error:
        raise CheckError(str(error)) from None


def judge(what, figure, hand):
    """A message when figure lies outside TOLERANCE of the hand figure, else None."""
    if not (math.isfinite(figure) and math.isfinite(hand)) or hand == 0:
        return f"{what}: no usable figures (bench {figure}, hand {hand})"
    if abs(figure - hand) > TOLERANCE * abs(hand):
        return f"{what}: bench {figure:+.4g} against hand {hand:+.4g}, outside {TOLERANCE:.0%}"
    return None


def intact(what, found, prefix, skip, limit):
    """Messages for every figure named prefix + cell, other than skip, past limit."""
    names = [name for name in found if name.startswith(prefix) and name != prefix + skip]
    if not names:
        raise CheckError(f"{what}: no {prefix}* reading in the log")
    return [f"{what}: {name} = {found[name]:.3g} on the schematic, more than {limit:g}"
            for name in names if not abs(found[name]) <= limit]


def mirror_check(folder, head, cells, text):
    """(signed ratio error %, hand figure %, messages) of the planted mirror."""
    case = MIRROR_CASE
    cell = f"gal_mirror_{case['name']}"
    found = simulate(folder, "mirror", text, head, planted(cells, cell, CASES / case["file"]))
    figure = reading(found, f"ratio_err_signed_pct_{case['name']}")

    # one unit of N wider by the fraction carries that fraction more, so the output rises by it over N
    hand = 100 * case["wider"] / case["ratio"]
    messages = [judge(f"mirror {case['name']}", figure, hand)]
    messages += intact("mirror", found, "ratio_err_signed_pct_", case["name"], INTACT_MIRROR_PCT)
    return figure, hand, [m for m in messages if m]


def gm_over_id(folder, head, cells, text, name):
    """gm/Id (1/V) of the inp half of the pair xNAME at vid = 0, from an operating point."""
    device = f"@n.x{name}.xmp.n{MODELS[name[0]]}"
    lines = [f"let gm_{name} = {device}[gm]", f"let id_{name} = {device}[ids]", f"print gm_{name} id_{name}"]
    found = simulate(folder, f"op_{name}", with_op(text, lines), head, cells)
    gm, current = reading(found, f"gm_{name}"), reading(found, f"id_{name}")
    if not (gm > 0 and current != 0):
        raise CheckError(f"pair {name}: gm {gm} and Id {current} give no gm/Id")
    return gm / abs(current)


def pair_checks(folder, head, cells, text):
    """[(name, width step, signed offset mV, hand figure mV, gm/Id)], and the messages of the
    planted pairs and of the intact pairs on the schematic."""
    rows, messages = [], []
    found = simulate(folder, "pair_intact", text, head, cells)
    messages += intact("pair", found, "vos_signed_mv_", "", INTACT_PAIR_MV)
    for case in PAIR_CASES:
        cell = f"gal_pair_{case['name']}"
        ratio = gm_over_id(folder, head, cells, text, case["name"])
        found = simulate(folder, f"pair_{case['name']}", text, head, planted(cells, cell, CASES / case["file"]))
        figure = reading(found, f"vos_signed_mv_{case['name']}")

        # the wider half carries dW/W more current, which (dW/W) / (gm/Id) of gate voltage undoes
        hand = case["sign"] * 1000 * case["wider"] / ratio
        rows.append((case["name"], case["wider"], figure, hand, ratio))
        messages.append(judge(f"pair {case['name']}", figure, hand))
    return rows, [m for m in messages if m]


def main():
    try:
        mirror_text = (ROOT / "benches" / "mirror.sp").read_text()
        pair_text = (ROOT / "benches" / "pair.sp").read_text()
        cells = gallery_cells()
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            head = header(folder)
            figure, hand, messages = mirror_check(folder, head, cells, mirror_text)
            rows, more = pair_checks(folder, head, cells, pair_text)
    except (CheckError, OSError) as error:
        print(f"primitive_check: {error}")
        return 1

    print(f"mirror {MIRROR_CASE['name']}, one output unit {MIRROR_CASE['wider']:.0%} wider: "
          f"bench {figure:+.4f} %, hand {hand:+.4f} %")
    for name, wider, offset, hand_mv, ratio in rows:
        print(f"pair {name}, inp half {wider:.0%} wider: bench {offset:+.4f} mV, "
              f"hand {hand_mv:+.4f} mV (gm/Id {ratio:.3f} 1/V)")
    for message in messages + more:
        print(f"primitive_check: {message}")
    return 1 if messages or more else 0


if __name__ == "__main__":
    sys.exit(main())
