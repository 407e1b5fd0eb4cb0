"""Random figures of the gallery's mirrors and pairs: the mean and standard deviation of each
cell's signed ratio error and input offset over signoff's mismatch samples at one corner."""

import argparse
import math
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
SAMPLES = 30
SIGNOFF_TIMEOUT_S = 1800

# bench: cell prefix in the configuration, signed figure in the log, what it is and its unit
BENCHES = {
    "mirror": ("gal_mirror_", "ratio_err_signed_pct_", "ratio error", "%"),
    "pair": ("gal_pair_", "vos_signed_mv_", "input offset", "mV"),
}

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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--build", default=str(ROOT / "build" / "signoff"), help="where signoff leaves its runs")
    parser.add_argument("--no-run", action="store_true", help="read the runs already in --build")
    parser.add_argument("--benches", nargs="+", choices=sorted(BENCHES), default=list(BENCHES))
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be at least 2 for a standard deviation")

    try:
        tables = []
        for bench_name in args.benches:
            if not args.no_run:
                simulate(bench_name, args.config, args.corner, args.samples)
            rows = statistics_of(args.build, args.config, bench_name, args.corner, args.samples)
            tables.append(table(bench_name, rows))
    except MismatchError as error:
        print(f"mismatch: {error}")
        return 1

    print(f"mismatch at {args.corner}, {args.samples} samples, signoff sim {args.config} BENCH "
          f"--corner {args.corner} --samples {args.samples}\n")
    print("\n\n".join(tables))
    return 0


if __name__ == "__main__":
    sys.exit(main())
