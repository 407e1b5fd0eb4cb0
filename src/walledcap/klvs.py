"""The kit's KLayout LVS deck on built layouts, a verdict a cell read from the deck's log. Run as
`python -m walledcap.klvs [--jobs N] CELL [CELL ...]` from the project's root."""

import argparse
import fnmatch
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
PASSED = "Comparison mode: PASS (netlists match)."
MISMATCH = "Comparison mode: FAIL (netlists do not match)."
OUTCOME = re.compile(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|\s*$", re.M)
TIMEOUT_S = 600
PENDING_PREFIX = "klvs:"

# The deck runs in its deep (hierarchical) mode. Its default flat mode drops every device whose
# terminals all share one net from the layout's netlist and not from the schematic's, so the
# dummies of a cap array, a mirror or a pair go missing, and it merges the labels of subcells
# into the top cell's pin names, which its strict port check then fails.
RUN_MODE = "deep"


class KlvsError(Exception):
    """An input the check cannot read: no deck, or a garbled row of the pending list."""


@dataclass
class Result:
    cell: str
    verdict: str          # PASS, FAIL or OPEN
    reason: str
    seconds: float


def deck():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KlvsError("PDK_ROOT is not set")
    path = Path(root) / DECK
    if not path.is_file():
        raise KlvsError(f"no LVS deck at {path}")
    return path


def outcome(run_dir):
    """(passed, text) from the Outcome line of the deck's run log in run_dir."""
    logs = sorted(Path(run_dir).glob("lvs_run_*.log"))
    if len(logs) != 1:
        return False, f"{len(logs)} deck run logs in {run_dir}, expected 1"
    found = OUTCOME.findall(logs[0].read_text(errors="replace"))
    if len(found) != 1:
        return False, f"{len(found)} Outcome lines in {logs[0]}, expected 1"
    return found[0] == PASSED, found[0]


def _run_deck(command, out_path, timeout_s):
    """Exit code of the deck, or None after the time-out guard has killed it and its klayout."""
    with open(out_path, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            return process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return None


def check_cell(cell, layout, netlist, run_dir, timeout_s=TIMEOUT_S):
    """Run the deck on one cell into an emptied run_dir; a Result of PASS or FAIL."""
    start = time.monotonic()

    def result(verdict, reason):
        return Result(cell, verdict, reason, time.monotonic() - start)

    layout, netlist, run_dir = Path(layout), Path(netlist), Path(run_dir)
    if not layout.is_file():
        return result("FAIL", f"no layout {layout}")
    if not netlist.is_file():
        return result("FAIL", f"no netlist {netlist}")
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    try:
        deck_path = deck()
    except KlvsError as error:
        return result("FAIL", str(error))
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(deck_path), f"--layout={layout.resolve()}", f"--netlist={netlist.resolve()}",
               f"--run_dir={run_dir.resolve()}", f"--topcell={cell}", f"--run_mode={RUN_MODE}"]
    try:
        code = _run_deck(command, run_dir / "deck.out", timeout_s)
    except OSError as error:
        return result("FAIL", f"deck did not start: {error}")
    if code is None:
        return result("FAIL", f"time-out after {timeout_s} s")
    passed, text = outcome(run_dir)
    if code != 0:
        return result("FAIL", f"deck exit code {code}, {text}")
    return result("PASS" if passed else "FAIL", text)


def open_rows(pending_path):
    """{cell pattern: reason} of the pending list's klvs rows, each a tool fault of the deck."""
    rows = {}
    for number, line in enumerate(Path(pending_path).read_text().splitlines(), 1):
        if not line.startswith(PENDING_PREFIX):
            continue
        key, reason = (line.split(None, 1) + [""])[:2]
        pattern = key[len(PENDING_PREFIX):]
        if not pattern:
            raise KlvsError(f"{pending_path}:{number}: a klvs row names no cell")
        if not reason.startswith("tool:"):
            raise KlvsError(f"{pending_path}:{number}: the reason of {key} must start with 'tool:'")
        rows[pattern] = reason
    return rows


def listed(result, rows):
    """The result made OPEN when the deck found a mismatch and a row lists the cell."""
    patterns = [pattern for pattern in rows if fnmatch.fnmatchcase(result.cell, pattern)]
    if result.verdict != "FAIL" or result.reason != MISMATCH or not patterns:
        return result
    return Result(result.cell, "OPEN", f"{result.reason} Listed as {PENDING_PREFIX}{patterns[0]}", result.seconds)


def stale_rows(results, rows):
    """Rows whose cells were run and none of them is open: each must be removed."""
    stale = []
    for pattern in rows:
        covered = [result for result in results if fnmatch.fnmatchcase(result.cell, pattern)]
        if covered and not any(result.verdict == "OPEN" for result in covered):
            stale.append(f"{PENDING_PREFIX}{pattern}")
    return stale


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m walledcap.klvs")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--layouts", default="build/gds")
    parser.add_argument("--netlists", default="build/klvs/netlist")
    parser.add_argument("--runs", default="build/klvs/run")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S)
    args = parser.parse_args(argv)
    if not args.cells:
        print("KLVS FAIL  no cell given")
        return 1
    try:
        deck()
        rows = open_rows(args.pending)
    except (KlvsError, OSError) as error:
        print(f"KLVS FAIL  {error}")
        return 1

    # one deck run a job
    start = time.monotonic()
    width = max(len(cell) for cell in args.cells)
    results = []
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = [pool.submit(check_cell, cell, Path(args.layouts) / f"{cell}.gds",
                               Path(args.netlists) / f"{cell}.spice", Path(args.runs) / cell, args.timeout)
                   for cell in args.cells]
        for future in futures:
            result = listed(future.result(), rows)
            results.append(result)
            reason = "" if result.verdict == "PASS" else f"  {result.reason}"
            print(f"{result.cell:<{width}}  {result.verdict:<4}  {result.seconds:6.1f} s{reason}", flush=True)

    # totals
    count = {verdict: sum(result.verdict == verdict for result in results) for verdict in ("PASS", "OPEN", "FAIL")}
    stale = stale_rows(results, rows)
    for key in stale:
        print(f"klvs: row {key} of {args.pending}: nothing under it fails the deck, remove the row")
    print(f"klvs: {len(results)} cells, {count['PASS']} passed, {count['OPEN']} open (tool faults in "
          f"{args.pending}), {count['FAIL']} failed; {sum(r.seconds for r in results):.1f} s of deck runs "
          f"in {time.monotonic() - start:.1f} s on {args.jobs} jobs")
    failed = count["FAIL"] > 0 or bool(stale)
    print("KLVS FAIL" if failed else ("KLVS OPEN" if count["OPEN"] else "KLVS PASS"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
