"""Driver settling in the dac: every bottom plate of the extracted cell, both edges, to 1 mV of
its rail, described in the Benches manual, section Driver settling in the DAC."""

import pathlib
import re
import sys
from dataclasses import dataclass

from walledcap.bench import DAC_PORTS as PORTS
from walledcap.bench import PLATES, SWITCHED, BenchError, dac_deck_head, logged_values, ns, reading, setting
from walledcap.bench import run as run_ngspice
from walledcap.sar import schedule

STEP_NS = 150.0         # one edge a step, with margin over the slowest plate
EDGE_NS = 1.0           # rise and fall time of the control sources
READ_LEAD_NS = 1.0      # the step's window ends this long before the next edge
TMAX_NS = 0.2           # largest internal step, which sets the crossings' accuracy
BAND_V = 1e-3
NGSPICE_TIMEOUT_S = 480


@dataclass(frozen=True)
class Edge:
    plate: str
    rising: bool

    @property
    def label(self):
        return f"{self.plate} {'rising' if self.rising else 'falling'}"

    @property
    def name(self):
        return f"settle_{self.plate}_{'rise' if self.rising else 'fall'}_ns"


def edges():
    """The 56 edges in order: each plate of the p side, then of the n side, switched away
    from its sampling level and back at the next edge."""
    out = []
    for side in schedule.SIDES:
        for group in SWITCHED:
            plate = f"{group.lower()}_{side}"
            rises_first = schedule.SAMPLE_STATE[group] == 0
            out += [Edge(plate, rises_first), Edge(plate, not rises_first)]
    return out


def edge_start_ns(k):
    return (k + 1) * STEP_NS


def window_end_ns(k):
    return edge_start_ns(k + 1) - READ_LEAD_NS


def deck(header, netlist, vref, vdd):
    """The ngspice deck of one corner (text)."""
    plan = edges()
    toggles = [(edge.plate, edge.rising) for edge in plan]
    lines = dac_deck_head("dac_settle: each bottom plate switched from its sampling level and back, one at a time",
                          header, netlist, vref, vdd, toggles, STEP_NS, EDGE_NS)
    stop = edge_start_ns(len(plan))
    lines += [".control", "set num_threads=1",
              f"tran 10p {ns(stop)} 0 {ns(TMAX_NS)}"]

    # error of each plate against the rail it is driven to
    for plate in PLATES:
        lines.append(f"let to_vref_{plate} = abs(v(xdac.{plate}) - v(vref))")
        lines.append(f"let to_vss_{plate} = abs(v(xdac.{plate}) - v(vss))")

    # last exit from the band, and the error left at the window's end
    # meas prints each reading itself. A print of the same names would log each one twice.
    for k, edge in enumerate(plan):
        error = f"{'to_vref' if edge.rising else 'to_vss'}_{edge.plate}"
        start, end = edge_start_ns(k), window_end_ns(k)
        lines.append(f"meas tran last_{k:02d} when {error}={BAND_V:g} cross=last from={ns(start)} to={ns(end)}")
        lines.append(f"meas tran left_{k:02d} find {error} at={ns(end)}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


_READING = re.compile(r"^\s*((?:last|left)_\d\d)\s*=\s*(\S+)\s*$", re.M)


def readings(log, count=56):
    """{name: value} of every last_KK (s) and left_KK (V) reading. BenchError on an error
    line or a reading that is missing, garbled or not finite."""
    found = logged_values(log, _READING)
    return {name: reading(found, name) for k in range(count) for name in (f"last_{k:02d}", f"left_{k:02d}")}


def settling(plan, values):
    """{figure: ns} of every edge, the largest and the plate and edge it belongs to."""
    out = {}
    for k, edge in enumerate(plan):
        start, end = edge_start_ns(k), window_end_ns(k)
        left = values[f"left_{k:02d}"]
        if left > BAND_V:
            raise BenchError(f"{edge.label}: {left * 1e3:.3f} mV from its rail at {end:g} ns, "
                             f"outside the {BAND_V * 1e3:g} mV band: not settled in its step")
        last_ns = values[f"last_{k:02d}"] * 1e9
        if not start < last_ns <= end:
            raise BenchError(f"{edge.label}: last crossing at {last_ns:g} ns, outside its step "
                             f"({start:g} to {end:g} ns)")
        out[edge.name] = last_ns - start
    worst = max(range(len(plan)), key=lambda k: out[plan[k].name])
    out["settle_max_ns"] = out[plan[worst].name]
    out["settle_max_plate"] = PLATES.index(plan[worst].plate) + 1
    out["settle_max_rising"] = int(plan[worst].rising)
    return out


def simulate(folder, header, netlist, vref, vdd):
    """Write the deck, run ngspice once, return the log text."""
    return run_ngspice(folder, "dac_settle", deck(header, netlist, vref, vdd), NGSPICE_TIMEOUT_S)


def run():
    folder = pathlib.Path(setting("SIGNOFF_DIR", str))
    vref, vdd = setting("SIGNOFF_VREF"), setting("SIGNOFF_VDD")
    log = simulate(folder, setting("SIGNOFF_HEADER", str), setting("SIGNOFF_NETLIST", str), vref, vdd)
    plan = edges()
    return settling(plan, readings(log, len(plan)))


def main():
    try:
        out = run()
    except (BenchError, OSError) as error:
        print(f"dac_settle: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
