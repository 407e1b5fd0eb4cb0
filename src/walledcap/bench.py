"""What the command benches share: their settings from signoff, one ngspice run and the lines
of its log that void it."""

import math
import os
import re
import subprocess

from .sar import schedule


class BenchError(RuntimeError):
    """A failed simulation, a missing or garbled reading, or a figure the bench cannot give."""


def setting(name, convert=float):
    """The environment variable `name`, converted; BenchError when it is unset or garbled."""
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError(f"{name} is not set")
    try:
        return convert(value)
    except ValueError:
        raise BenchError(f"{name} = {value!r} is not a number") from None


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([fpnum]?)")


def spice_number(text):
    """A SPICE number with an optional scale suffix (2.5u, 1.5e-16); ValueError when garbled."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such (command|vector)|unable to open|too (few|many) parameters|failed", re.I | re.M)


def first_error(log):
    """The first line of an ngspice log that voids the run (shortened), or None."""
    line = next((line for line in log.splitlines() if ERROR.search(line)), None)
    return None if line is None else line.strip()[:160]


def logged_values(log, pattern):
    """{name: value} of the lines that pattern (groups name and value) picks from an ngspice log,
    NaN where the value is garbled. BenchError on a line that voids the run or a name printed
    twice."""
    if bad := first_error(log):
        raise BenchError(f"ngspice: {bad}")
    found = {}
    for name, text in pattern.findall(log):
        if name in found:
            raise BenchError(f"reading {name} printed twice in the ngspice log")
        try:
            found[name] = float(text)
        except ValueError:
            found[name] = math.nan
    return found


def reading(found, name):
    """The value of one reading; BenchError when it is missing or not finite."""
    if name not in found:
        raise BenchError(f"reading {name} missing from the ngspice log")
    if not math.isfinite(found[name]):
        raise BenchError(f"reading {name} is not a finite number")
    return found[name]


def run(folder, name, text, timeout_s, program="ngspice", env=None):
    """Write the deck NAME.sp in folder, run it in batch mode and return the log, which is also
    written to NAME.log. BenchError when ngspice does not start, runs past timeout_s, exits
    non-zero or logs an error line."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run([program, "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=timeout_s, env=env)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran longer than {timeout_s:g} s on {deck.name}") from None
    except OSError as error:
        raise BenchError(f"ngspice did not start: {error}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    first = first_error(log)
    if done.returncode != 0 or first:
        said = f": {first}" if first else ""
        raise BenchError(f"ngspice failed on {deck.name}, exit {done.returncode}{said}; see {folder / name}.log")
    return log


def ns(t):
    """A time in ns as an ngspice value."""
    return f"{t:g}n"


def control_level(at_vref, vdd):
    """Level of a driver's control that puts its bottom plate at vref (true) or at vss: high puts vss."""
    return 0.0 if at_vref else vdd


SWITCHED = tuple(g for g in schedule.GROUPS if g != "Cd")
PLATES = tuple(f"{g.lower()}_{s}" for s in schedule.SIDES for g in SWITCHED)
DAC_PORTS = ("dacp", "dacn", "vref", "vss") + tuple(f"ctl_{plate}" for plate in PLATES)


def dac_deck_head(title, header, netlist, vref, vdd, toggles, step_ns, edge_ns):
    """The deck lines that set up the cell dac with every bottom plate in its sampling state and
    switch the plates as toggles, [(plate, to_vref), ...], edge k starting at (k + 1) step_ns."""
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', f"Vref vref 0 {vref:g}", "Vss vss 0 0"]

    # control sources
    for side in schedule.SIDES:
        for group in SWITCHED:
            plate = f"{group.lower()}_{side}"
            points = [(0.0, control_level(schedule.SAMPLE_STATE[group] == 1, vdd))]
            for k, (toggled, to_vref) in enumerate(toggles):
                if toggled == plate:
                    start = (k + 1) * step_ns
                    points += [(start, points[-1][1]), (start + edge_ns, control_level(to_vref, vdd))]
            pwl = " ".join(f"{ns(t)} {v:g}" for t, v in points)
            lines.append(f"Vctl_{plate} ctl_{plate} 0 pwl({pwl})")
    lines.append("Xdac " + " ".join(DAC_PORTS) + " dac")

    # The top plates float. .ic holds them at vref/2 for the operating point, and the transient
    # runs without uic so that every driver starts settled; with uic the sources and drivers
    # would rise from 0 V and move the floating plates. gear, since trap leaves each
    # cap_cmim's series resistor ringing from step to step.
    lines.append(f".ic v(dacp)={vref / 2:g} v(dacn)={vref / 2:g}")
    lines.append(".options method=gear")
    return lines
