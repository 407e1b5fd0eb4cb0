"""Random figures of the gallery's mirrors and pairs: the mean and standard deviation of each
cell's signed ratio error and input offset over signoff's mismatch samples at one corner, and
each mirror's deviation against a hand figure from the kit's mismatch parameters."""

import argparse
import math
import os
import pathlib
import re
import statistics
import subprocess
import sys
import tomllib

from walledcap import bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/primitives.toml"
CORNER = "tt_3v3_27"

# The mirrors' hand check needs each deviation known to about 7 %, which takes 100 samples. The
# pairs have no such check and keep 30, so that the run stays within 3 minutes on 2 cores.
SAMPLES = {"mirror": 100, "pair": 30}
SIGNOFF_TIMEOUT_S = 1800

# bench: cell prefix in the configuration, signed figure in the log, what it is and its unit
BENCHES = {
    "mirror": ("gal_mirror_", "ratio_err_signed_pct_", "ratio error", "%"),
    "pair": ("gal_pair_", "vos_signed_mv_", "input offset", "mV"),
}

KIT_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
KIT_MODELS = {"n": "nmos", "p": "pmos"}
KIT_TERMS = ("delvto", "factuo", "dw", "dl")

# In make mismatch the mirrors' deviations lie 0.90 to 1.16 times their hand figures, 1.02 on
# average, and the band lies about that mean. Its ends are less than a factor of 2 apart, so a
# deviation at twice or half of one inside the band lies outside it.
HAND_RATIO_LOW = 0.75
HAND_RATIO_HIGH = 1.35

SAMPLE = re.compile(r"_sample_(\d+)$")
SEED = re.compile(r"(?im)^\.option\s+seed\s*=\s*(\S+)\s*$")
MISMATCH_LIBRARY = re.compile(r"(?im)^\.lib\s+\S*cornerMOShv\.lib\s+mos_\w+_mismatch\s*$")


class MismatchError(bench.BenchError):
    """A run that failed, or a sample folder, deck or log that can't be read."""


def gallery_cells(config_path, prefix):
    """The configuration's cells whose names start with prefix, in its order."""
    try:
        config = tomllib.loads((ROOT / config_path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MismatchError(f"configuration {config_path} cannot be read: {error}") from None
    cells = [cell for cell in config.get("library", {}).get("cells", []) if cell.startswith(prefix)]
    if not cells:
        raise MismatchError(f"configuration {config_path} holds no {prefix}* cell")
    return cells


def runs_folder(build, config_path, bench_name):
    """Where `signoff sim CONFIG BENCH` leaves the runs of each corner and sample."""
    config_name = pathlib.Path(config_path).stem
    return pathlib.Path(build) / f"{config_name}.sim.{bench_name}" / "spec" / bench_name


def sample_folders(runs, corner, samples):
    """[folder of sample 1, ..., sample N]; fails on a missing sample and on one past N, which
    would come from another run."""
    if not runs.is_dir():
        raise MismatchError(f"no runs in {runs}")
    found = {}
    for path in runs.iterdir():
        if path.name.startswith(f"{corner}_sample_") and (number := SAMPLE.search(path.name)):
            found[int(number.group(1))] = path
    missing = [k for k in range(1, samples + 1) if k not in found]
    if missing:
        raise MismatchError(f"{runs}: {len(missing)} of {samples} samples at {corner} missing, "
                            f"first sample {missing[0]}")
    extra = sorted(k for k in found if k > samples)
    if extra:
        raise MismatchError(f"{runs}: sample {extra[0]} at {corner} is past the {samples} asked for")
    return [found[k] for k in range(1, samples + 1)]


def seed_of(folder):
    """The seed of a sample's deck, which must also load the kit's MOS mismatch library."""
    deck = folder / "run.sp"
    try:
        text = deck.read_text()
    except OSError as error:
        raise MismatchError(f"deck {deck} cannot be read: {error}") from None
    if not MISMATCH_LIBRARY.search(text):
        raise MismatchError(f"{deck} loads no MOS mismatch library")
    seeds = SEED.findall(text)
    if len(seeds) != 1:
        raise MismatchError(f"{deck} sets {len(seeds)} seeds, not one")
    return seeds[0]


def signed_figures(folder, figure, shorts):
    """{short cell name: value} of one sample's log; fails on an error line, a missing, repeated
    or unknown cell and a value that is not a finite number."""
    path = folder / "run.log"
    try:
        log = path.read_text()
    except OSError as error:
        raise MismatchError(f"log {path} cannot be read: {error}") from None
    if bad := bench.first_error(log):
        raise MismatchError(f"{path}: ngspice: {bad}")
    values = {}
    for short, text in re.findall(rf"(?m)^[ \t]*{figure}(\w+)[ \t]*=[ \t]*(.*?)[ \t]*$", log):
        if short not in shorts:
            raise MismatchError(f"{path}: {figure}{short} is no cell of the configuration")
        if short in values:
            raise MismatchError(f"{path}: {figure}{short} printed twice")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MismatchError(f"{path}: {figure}{short} = {text!r} is not a number")
        values[short] = value
    missing = [short for short in shorts if short not in values]
    if missing:
        raise MismatchError(f"{path}: {figure}{missing[0]} missing")
    return values


def statistics_of(build, config_path, bench_name, corner, samples):
    """[(cell, [values of samples 1..N], mean, standard deviation)] of one bench."""
    prefix, figure, _, _ = BENCHES[bench_name]
    cells = gallery_cells(config_path, prefix)
    shorts = [cell.removeprefix(prefix) for cell in cells]
    folders = sample_folders(runs_folder(build, config_path, bench_name), corner, samples)

    # Equal seeds would repeat one sample and shrink the spread.
    seeds = [seed_of(folder) for folder in folders]
    if len(set(seeds)) != len(seeds):
        raise MismatchError(f"{bench_name}: samples at {corner} share seeds, {len(set(seeds))} "
                            f"distinct of {len(seeds)}")

    per_sample = [signed_figures(folder, figure, shorts) for folder in folders]
    rows = []
    for cell, short in zip(cells, shorts):
        values = [sample[short] for sample in per_sample]
        rows.append((cell, values, statistics.fmean(values), statistics.stdev(values)))
    return rows


def kit_mismatch(pdk_root=None):
    """{"n" or "p": {term: value}} of the kit's hv MOS mismatch parameters: delvto_mm in V um,
    factuo_mm in um, dw_mm and dl_mm in m."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MismatchError("PDK_ROOT is not set")
    path = pathlib.Path(pdk_root) / KIT_MISMATCH
    try:
        text = path.read_text()
    except OSError as error:
        raise MismatchError(f"kit mismatch parameters {path} cannot be read: {error}") from None
    parameters = {}
    for kind, model in KIT_MODELS.items():
        parameters[kind] = {}
        for term in KIT_TERMS:
            name = f"sg13g2_hv_{model}_{term}_mm"
            found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)
            if len(found) != 1:
                raise MismatchError(f"{path} sets {name} {len(found)} times, not once")
            try:
                value = float(found[0])
            except ValueError:
                value = math.nan
            if not (math.isfinite(value) and value > 0):
                raise MismatchError(f"{path}: {name} = {found[0]!r} is not a positive number")
            parameters[kind][term] = value
    return parameters


def mirror_sizes():
    """{cell: (kind, (w, l, fingers) of a unit in um, reference units, output units)} of every
    mirror in the gallery's table of sizes."""
    sys.path.insert(0, str(ROOT / "cells"))
    try:
        import gallery
    finally:
        sys.path.pop(0)
    sizes = {}
    for name, (kind, size) in gallery.ITEMS.items():
        if kind == "mirror":
            device, unit, ratio = size
            reference = gallery.reference_units(ratio)
            sizes[name] = (device, unit, reference, reference * ratio)
    return sizes


def hand_deviation(kind, unit, reference, output, gm_id, kit):
    """(threshold term, all terms) of the standard deviation of a mirror's ratio error in %.
    Each group's threshold and mobility vary as 1 / sqrt(its gate area). The extraction gives
    each finger its own instance, whose W and L vary by dw_mm and dl_mm whatever its size."""
    w, l, fingers = unit
    terms = kit[kind]
    areas = math.sqrt(1 / (reference * w * l) + 1 / (output * w * l))
    threshold = 100 * gm_id * terms["delvto"] * areas
    mobility = 100 * terms["factuo"] * areas
    finger = math.hypot(terms["dw"] / (w / fingers * 1e-6), terms["dl"] / (l * 1e-6))
    size = 100 * finger * math.sqrt(1 / (reference * fingers) + 1 / (output * fingers))
    return threshold, math.sqrt(threshold ** 2 + mobility ** 2 + size ** 2)


def hand_check(build, config_path, corner, rows, kit, sizes):
    """[(cell, reference area, output area, gm/Id, threshold term, all terms, deviation)] of
    each mirror, with gm/Id from the run without mismatch, and a message for each deviation
    outside HAND_RATIO_LOW to HAND_RATIO_HIGH times all terms."""
    prefix, _, _, _ = BENCHES["mirror"]
    shorts = [cell.removeprefix(prefix) for cell, _, _, _ in rows]
    nominal = runs_folder(build, config_path, "mirror") / corner
    gm_ids = signed_figures(nominal, "gm_id_", shorts)
    table_rows, messages = [], []
    for (cell, _, _, deviation), short in zip(rows, shorts):
        if cell not in sizes:
            raise MismatchError(f"{cell} is no mirror of the gallery's table of sizes")
        if gm_ids[short] <= 0:
            raise MismatchError(f"{nominal}/run.log: gm_id_{short} = {gm_ids[short]} is not positive")
        kind, unit, reference, output = sizes[cell]
        threshold, total = hand_deviation(kind, unit, reference, output, gm_ids[short], kit)
        area = unit[0] * unit[1]
        table_rows.append((cell, reference * area, output * area, gm_ids[short], threshold, total, deviation))
        if not HAND_RATIO_LOW <= deviation / total <= HAND_RATIO_HIGH:
            messages.append(f"{cell}: standard deviation {deviation:.3f} % against {total:.3f} % by hand, "
                            f"{deviation / total:.2f} times, outside {HAND_RATIO_LOW:g} to {HAND_RATIO_HIGH:g}")
    return table_rows, messages


def simulate(bench_name, config_path, corner, samples, program="signoff"):
    """`signoff sim` of one bench with mismatch samples, from the project's root."""
    command = [program, "sim", str(config_path), bench_name, "--corner", corner, "--samples", str(samples)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SIGNOFF_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MismatchError(f"{' '.join(command)} ran longer than {SIGNOFF_TIMEOUT_S} s") from None
    except OSError as error:
        raise MismatchError(f"{program} did not start: {error}") from None
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise MismatchError(f"{' '.join(command)} exited {done.returncode}:\n{tail}")


def table(bench_name, rows):
    _, _, what, unit = BENCHES[bench_name]
    lines = [f"| {bench_name} | samples | mean {what} ({unit}) | standard deviation ({unit}) |", "|---|---|---|---|"]
    lines += [f"| {cell} | {len(values)} | {mean:+.3f} | {deviation:.3f} |" for cell, values, mean, deviation in rows]
    return "\n".join(lines)


def hand_table(rows):
    lines = ["| mirror | gate area, reference and output (um^2) | gm/Id (1/V) | threshold term (%) | "
             "all terms (%) | samples (%) | samples / all terms |", "|---|---|---|---|---|---|---|"]
    lines += [f"| {cell} | {reference:g}, {output:g} | {gm_id:.2f} | {threshold:.3f} | {total:.3f} | "
              f"{deviation:.3f} | {deviation / total:.2f} |"
              for cell, reference, output, gm_id, threshold, total, deviation in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--samples", type=int, help="samples of every bench, in place of SAMPLES")
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff"), help="where signoff leaves its runs")
    parser.add_argument("--no-run", action="store_true", help="read the runs already in --build")
    parser.add_argument("--benches", nargs="+", choices=sorted(BENCHES), default=list(BENCHES))
    args = parser.parse_args(argv)
    if args.samples is not None and args.samples < 2:
        parser.error("--samples must be at least 2 for a standard deviation")
    samples = {bench_name: args.samples or SAMPLES[bench_name] for bench_name in args.benches}

    try:
        tables, messages = [], []
        for bench_name in args.benches:
            if not args.no_run:
                simulate(bench_name, args.config, args.corner, samples[bench_name])
            rows = statistics_of(args.build, args.config, bench_name, args.corner, samples[bench_name])
            tables.append(table(bench_name, rows))
            if bench_name == "mirror":
                hand_rows, messages = hand_check(args.build, args.config, args.corner, rows,
                                                 kit_mismatch(), mirror_sizes())
                tables.append(hand_table(hand_rows))
    except MismatchError as error:
        print(f"mismatch: {error}")
        return 1

    runs = ", ".join(f"signoff sim {args.config} {bench_name} --corner {args.corner} --samples {count}"
                     for bench_name, count in samples.items())
    print(f"mismatch at {args.corner}: {runs}\n")
    print("\n\n".join(tables))
    for message in messages:
        print(f"mismatch: {message}")
    return 1 if messages else 0


if __name__ == "__main__":
    sys.exit(main())
