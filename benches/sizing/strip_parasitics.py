"""The comparator's decision with its extracted wiring stripped, scaled or unbalanced."""

import argparse
import concurrent.futures
import importlib.util
import re
import sys
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


# cells/comparator.py shares the sizing runs' module name, so it is loaded by path
sizing = load("comparator_sizing", HERE / "comparator.py")

GROUPS = {
    "latch": ("latch_p", "latch_n"),
    "drain": ("drain_p", "drain_n"),
    "preamp": ("preamp_p", "preamp_n"),
    "fold": ("fold_p", "fold_n"),
    "tail": ("tail_p", "latch_source", "tail_n"),
    "input": ("inp", "inn"),
    "clock": ("clk", "clkb"),
    "outputs": ("inverted_p", "inverted_n", "outp", "outn"),
}
GROUPS["all"] = tuple(net for nets in GROUPS.values() for net in nets)

COMMON_MODES = (0.85, 1.0)
SIDES = {"above": 1, "below": -1}
MARGIN_CORNER = "ss_2v7_125"
FOLDER = ROOT / "build" / "sizing" / "strip_parasitics"
JOBS = 3

# clk crosses vdd/2 at 20.05 ns and 120.05 ns as in benches/comparator_range.sp, and the input
# steps from half an LSB one way to half an LSB the other way at 61 ns
CLOCK = "pulse(0 {vdd} 20n 0.1n 0.1n 40n 100n)"
DECISION_NS = (120.05, 150.05)

# The decision's trip point comes by bisection of a span about the preamp's, as the range bench
# finds it, but over +-8 mV, since stripping one group's wiring moved it up to 3.8 mV from the
# preamp's.
SPAN_V = 8e-3
HALVINGS = 7
RELTOL = 1e-4

# (net on one half, other net), each a capacitor of the step added to a netlist of its own
IMBALANCES = (
    ("latch_p", "vss"), ("latch_p", "clkb"), ("latch_p", "latch_source"), ("latch_p", "inverted_p"),
    ("latch_p", "drain_p"), ("latch_p", "preamp_p"),
    ("drain_p", "vss"), ("drain_p", "preamp_p"), ("drain_p", "preamp_n"), ("drain_p", "latch_source"),
    ("drain_p", "clkb"),
    ("preamp_p", "vss"), ("preamp_p", "clkb"), ("preamp_p", "latch_n"), ("preamp_p", "tail_p"),
    ("preamp_p", "fold_p"),
    ("inp", "vss"), ("inverted_p", "vss"),
)
IMBALANCE_CM = 1.0
STEP_F = 0.1e-15

# 0.1 fF from latch_p to clkb moves the trip point by 8.2 mV at ff_3v6_m40, so a search over
# +-32 mV leaves room for twice the step. 15 halvings leave a final interval of 2 uV.
IMBALANCE_SPAN_V = 32e-3
IMBALANCE_HALVINGS = 15

# At reltol 1e-4 the trip shifts moved by up to 60 uV against reltol 1e-7, and one search stopped
# on a time step too small. At 1e-6 they stayed within 2 uV, one final interval.
IMBALANCE_RELTOL = 1e-6

UNITS = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", re.I)


class NetlistError(ValueError):
    """A netlist line that this script cannot read, or a group that names an absent net."""


@dataclass(frozen=True)
class Line:
    text: str
    kind: str = "text"          # text, device or wire
    name: str = ""
    nodes: tuple = ()
    value: float = 0.0
    rest: str = ""


def net(node):
    return node.split("__", 1)[0]


def number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * UNITS[(match.group(2) or "").lower()]


def joined(text):
    """(line number, line) with continuation lines joined to the line they continue."""
    lines = []
    for count, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {count}: a continuation with nothing to continue: {line!r}")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((count, line))
    return lines


def parse(text):
    """The lines of one .subckt comparator, each a Line. Devices are X lines, wiring the Rw and
    Cw lines of Magic's "rc" extraction, and any other line raises NetlistError."""
    lines = []
    state = "before"
    for count, line in joined(text):
        words = line.split()

        def fail(reason):
            raise NetlistError(f"line {count}: {reason}: {line!r}")

        if not words or words[0].startswith("*"):
            lines.append(Line(line))
            continue
        head = words[0].lower()
        if state == "after":
            fail("a line after .ends")
        if head == ".subckt":
            if state != "before" or len(words) < 3 or words[1] != "comparator":
                fail("not the one .subckt comparator")
            state = "inside"
            lines.append(Line(line))
            continue
        if state != "inside":
            fail("a line outside .subckt comparator")
        if head == ".ends":
            if words[1:] not in ([], ["comparator"]):
                fail("an .ends of another subcircuit")
            state = "after"
            lines.append(Line(line))
        elif head.startswith("x"):
            split = next((k for k, word in enumerate(words) if "=" in word), len(words))
            if split < 4 or any("=" not in word for word in words[split:]):
                fail("a device without two nodes, a model and name=value parameters")
            lines.append(Line(line, "device", words[0], tuple(words[1:split - 1]),
                              rest=" ".join(words[split - 1:])))
        elif words[0][:2] in ("Rw", "Cw"):
            if len(words) != 4:
                fail("a wiring element without two nodes and a value")
            try:
                value = number(words[3])
            except ValueError:
                fail("a value that is not a number")
            if not value > 0:
                fail("a value that is not positive")
            if words[0][0] == "R" and net(words[1]) != net(words[2]):
                fail(f"a wiring resistor between nets {net(words[1])} and {net(words[2])}")
            lines.append(Line(line, "wire", words[0], (words[1], words[2]), value))
        else:
            fail("neither a device nor a wiring element")
    if state != "after":
        raise NetlistError("no .subckt comparator closed by .ends")
    return lines


def nets(lines):
    found = set()
    for line in lines:
        found.update(net(node) for node in line.nodes)
    return found


def strip(lines, group):
    """The lines with the wiring of the group's nets stripped. Each Rw between nodes of a listed
    net is shorted by merging its nodes into the net's bare name, and each Cw with a node of a
    listed net is removed."""
    listed = set(group)
    absent = sorted(listed - nets(lines))
    if absent:
        raise NetlistError(f"no net {', '.join(absent)} in the netlist")

    def merged(node):
        return net(node) if net(node) in listed else node

    out = []
    for line in lines:
        touched = [net(node) in listed for node in line.nodes]
        if line.kind == "wire" and any(touched):
            continue
        if line.kind == "device" and any(touched):
            nodes = tuple(merged(node) for node in line.nodes)
            line = replace(line, nodes=nodes, text=" ".join((line.name, *nodes, line.rest)))
        out.append(line)
    return out


def scale(lines, resistance, capacitance):
    """The lines with every Rw multiplied by resistance and every Cw by capacitance."""
    out = []
    for line in lines:
        if line.kind == "wire":
            value = line.value * (resistance if line.name.startswith("R") else capacitance)
            line = replace(line, value=value, text=f"{line.name} {line.nodes[0]} {line.nodes[1]} {value:.6g}")
        out.append(line)
    return out


def imbalance(lines, pair, step):
    """The lines with a capacitor of step farads between the pair's nets, at their bare names,
    as the last element before .ends."""
    if not step > 0:
        raise NetlistError(f"a step of {step:g} F, not positive")
    first, second = pair
    if first == second:
        raise NetlistError(f"a capacitor from {first} to itself")
    present = {node for line in lines for node in line.nodes}
    absent = [name for name in pair if name not in present]
    if absent:
        raise NetlistError(f"no node {', '.join(absent)} in the netlist")
    ends = next(k for k, line in enumerate(lines) if line.text.lower().split()[:1] == [".ends"])
    capacitor = Line(f"Cw_imbalance {first} {second} {step:.6g}", "wire", "Cw_imbalance", pair, step)
    return lines[:ends] + [capacitor] + lines[ends:]


def text(lines):
    return "\n".join(line.text for line in lines) + "\n"


def wiring(lines, group):
    """Counts of the Rw and Cw lines that strip removes for the group, and the Cw total in F."""
    listed = set(group)
    removed = [line for line in lines if line.kind == "wire" and any(net(node) in listed for node in line.nodes)]
    resistors = sum(line.name.startswith("R") for line in removed)
    capacitance = sum(line.value for line in removed if line.name.startswith("C"))
    return resistors, len(removed) - resistors, capacitance


def decision_deck(cm, vdd, span=SPAN_V, halvings=HALVINGS, reltol=RELTOL):
    """The preamp's DC trip point, the decision's by bisection about it, each step one decision
    read 30 ns after clk rises with the same input in both cycles, then for each side a decision
    half an LSB from the decision's trip point after a decision half an LSB the other way."""
    half_lsb = sizing.HALF_LSB_V
    start, stop = DECISION_NS
    lines = [f".param vcm={cm}",
             "Vdd vdd 0 {vdd}", "Iib vdd ibias {ibias}", "Ven en 0 {vdd}",
             "Vclk clk 0 " + CLOCK,
             "Vbefore before 0 pwl(0 1 61n 1 61.2n 0)", "Vafter after 0 pwl(0 0 61n 0 61.2n 1)",
             "Vtrip trip 0 0", "Eafter moved trip after 0 0", "Ebefore id moved before 0 0",
             "Vcm cm 0 {vcm}", "Einp inp cm id 0 0.5", "Einn inn cm id 0 -0.5",
             "Xdut inp inn outp outn clk en ibias vdd 0 comparator",
             f".options method=gear reltol={reltol:g}",
             ".control", "set num_threads=1",
             f"dc Vtrip {-sizing.SEARCH_V} {sizing.SEARCH_V} 0.5m",
             "meas dc trip_v when v(xdut.preamp_p)=v(xdut.preamp_n)",
             "let preamp_trip_mv = trip_v * 1000",
             "print preamp_trip_mv",
             f"let low = trip_v - {span}",
             f"let high = trip_v + {span}",
             'set low_v = "$&low"',
             'set high_v = "$&high"',
             "destroy",
             *sizing.bisection("alter @vtrip[dc] = $middle_v", "tran 0.1n 151n 0 0.5n", stop, halvings),
             "let trip = (($low_v) + ($high_v)) / 2",
             'set trip_v = "$&trip"',
             "let trip_mv = trip * 1000",
             "print trip_mv",
             "alter @vtrip[dc] = $trip_v"]
    for side, sign in SIDES.items():
        winner, loser = ("outp", "outn") if sign > 0 else ("outn", "outp")
        lines += [f"alter ebefore gain = {-sign * half_lsb}",
                  f"alter eafter gain = {sign * half_lsb}",
                  "tran 0.1n 151n 0 0.5n",
                  f"meas tran clock_{side} when v(clk)={vdd / 2} rise=2",
                  f"meas tran decided_{side} when v({winner})={vdd / 2} rise=1 from={start}n to={stop}n",
                  f"meas tran loser_{side} max v({loser}) from={start}n to={stop}n",
                  f"let delay_{side}_ns = (decided_{side} - clock_{side}) * 1e9",
                  f"print delay_{side}_ns loser_{side}",
                  "destroy"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def decide(netlist, corner, cm, span=SPAN_V, halvings=HALVINGS, reltol=RELTOL):
    vdd = sizing.CORNERS[corner][1]
    sizing.NETLIST = Path(netlist)
    case = f"{Path(netlist).name} at {corner}, {cm} V"
    figures = sizing.run(f"decision of {case}", decision_deck(cm, vdd, span, halvings, reltol), corner,
                         sizing.current_ibias("fine"))
    return readings(figures, vdd, case, span, halvings)


def readings(figures, vdd, case, span=SPAN_V, halvings=HALVINGS):
    """{side: decision time in ns} and the decision's trip point less the preamp's in mV. A trip
    point at an end of the search or a decision that went the wrong way or not at all within the
    budget raises RunError."""
    offset_mv = figures["trip_mv"] - figures["preamp_trip_mv"]
    if abs(offset_mv) >= (span - 2 * span / 2 ** halvings) * 1e3:
        raise sizing.RunError(f"{case}: the decision's trip point lies {offset_mv:+.2f} mV from the preamp's, "
                              f"at an end of the search over +-{span * 1e3:g} mV")
    delays = {}
    for side in SIDES:
        if f"delay_{side}_ns" not in figures or f"loser_{side}" not in figures:
            raise sizing.RunError(f"{case}: no decision {side} the trip point")
        if figures[f"loser_{side}"] > vdd / 2:
            raise sizing.RunError(f"{case}: the losing output crossed vdd/2 {side} the trip point")
        delays[side] = figures[f"delay_{side}_ns"]
    return delays, offset_mv


def slowest(results):
    """The largest decision time of {case: {side: ns}}, with its case and side."""
    return max((delay, case, side) for case, sides in results.items() for side, delay in sides.items())


def farthest(offsets):
    """The offset of {case: mV} farthest from zero, with its sign."""
    return max(offsets.values(), key=abs)


def resolution_mv(span, halvings):
    """The final interval of the bisection, the most by which a trip point less another can be off."""
    return 2 * span / 2 ** halvings * 1e3


def sensitivities(offsets, step):
    """{entry: {corner: trip shift in mV over the step in fF}} from {row: {corner: the decision's
    trip point less the preamp's in mV}}, whose row "unchanged" is the netlist without a step."""
    base = offsets["unchanged"]
    return {row: {corner: (offset - base[corner]) / (step * 1e15) for corner, offset in cells.items()}
            for row, cells in offsets.items() if row != "unchanged"}


def work_in(folder):
    tempfile.tempdir = folder


def simulate(jobs, folder):
    """Results of the (netlist, corner, cm[, span, halvings, reltol]) jobs in their order, JOBS
    ngspice runs at a time, each in a temporary folder under folder."""
    runs = Path(folder) / "runs"
    runs.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ProcessPoolExecutor(JOBS, initializer=work_in, initargs=(str(runs),)) as pool:
        futures = [pool.submit(decide, *job) for job in jobs]
        return [future.result() for future in futures]


def table(variants, corners, folder):
    """{row: {corner: (slowest ns, case, side)}} over both sides and COMMON_MODES, and
    {row: {corner: farthest offset in mV}}, from {row: netlist path}."""
    jobs = [(path, corner, cm) for path in variants.values() for corner in corners for cm in COMMON_MODES]
    results = iter(simulate(jobs, folder))
    delays, offsets = {}, {}
    for row in variants:
        delays[row], offsets[row] = {}, {}
        for corner in corners:
            cases = {cm: next(results) for cm in COMMON_MODES}
            delays[row][corner] = slowest({cm: sides for cm, (sides, _) in cases.items()})
            offsets[row][corner] = farthest({cm: offset for cm, (_, offset) in cases.items()})
    return delays, offsets


def print_rows(delays, offsets, corners):
    print(f"slowest decision (ns) from clk at vdd/2 to the winning output at vdd/2, half an LSB "
          f"({sizing.HALF_LSB_V * 1e3:.3f} mV) either side of the decision's trip point, common modes "
          f"{' and '.join(f'{cm:g}' for cm in COMMON_MODES)} V, ibias {sizing.current_ibias('fine') * 1e6:g} uA")
    print("| netlist | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for row, cells in delays.items():
        print(f"| {row} | " + " | ".join(f"{cells[corner][0]:.2f}" for corner in corners) + " |")
    print("decision's trip point less the preamp's (mV), the one farther from zero of the two common modes")
    print("| netlist | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    for row, cells in offsets.items():
        print(f"| {row} | " + " | ".join(f"{cells[corner]:+.2f}" for corner in corners) + " |")
    for row, cells in delays.items():
        delay, cm, side = max(cells.values())
        print(f"slowest {row}: {delay:.2f} ns, {side} the trip point at {cm:g} V")


def sensitivity_cell(value, floor):
    """A sensitivity in mV per fF, or the floor that it lies under."""
    return f"{value:+.2f}" if abs(value) >= floor else f"under {floor:.2f}"


def print_imbalance(offsets, step, corners, resolution):
    step_ff = step * 1e15
    floor = 10 * resolution / step_ff
    found = sensitivities(offsets, step)
    print(f"decision's trip point less the preamp's (mV) of the unchanged netlist, common mode {IMBALANCE_CM:g} V, "
          f"ibias {sizing.current_ibias('fine') * 1e6:g} uA")
    print("| netlist | " + " | ".join(corners) + " |")
    print("|---|" + "---|" * len(corners))
    print("| unchanged | " + " | ".join(f"{offsets['unchanged'][corner]:+.3f}" for corner in corners) + " |")
    print(f"trip shift over the step (mV per fF) with {step_ff:g} fF added, resolution {resolution * 1e3:.2f} uV "
          f"of trip shift, shifts under ten times it shown as under {floor:.2f} mV per fF")
    print("| capacitor | " + " | ".join(corners) + " | worst | match for 1 mV (fF) |")
    print("|---|" + "---|" * (len(corners) + 2))
    for row, cells in found.items():
        worst = farthest(cells)
        match = f"{1 / abs(worst):.3f}" if abs(worst) >= floor else f"over {1 / floor:.2f}"
        print(f"| {row} | " + " | ".join(sensitivity_cell(cells[corner], floor) for corner in corners)
              + f" | {sensitivity_cell(worst, floor)} | {match} |")


def run_imbalance(netlist, step, folder):
    lines = parse(netlist.read_text())
    variants = {"unchanged": netlist}
    for pair in IMBALANCES:
        path = folder / f"comparator_{pair[0]}_{pair[1]}_{step * 1e15:g}f.spice"
        path.write_text(text(imbalance(lines, pair, step)))
        variants[" to ".join(pair)] = path
    corners = list(sizing.CORNERS)
    jobs = [(path, corner, IMBALANCE_CM, IMBALANCE_SPAN_V, IMBALANCE_HALVINGS, IMBALANCE_RELTOL)
            for path in variants.values() for corner in corners]
    results = iter(simulate(jobs, folder))
    offsets = {row: {corner: next(results)[1] for corner in corners} for row in variants}
    print_imbalance(offsets, step, corners, resolution_mv(IMBALANCE_SPAN_V, IMBALANCE_HALVINGS))


def run_strip(extracted, schematic, folder):
    lines = parse(extracted.read_text())
    variants = {"schematic": schematic, "extracted": extracted}
    print("| group | nets | Rw shorted | Cw removed | Cw removed (fF) |")
    print("|---|---|---|---|---|")
    for group, members in GROUPS.items():
        stripped = strip(lines, members)
        path = folder / f"comparator_rc_no_{group}.spice"
        path.write_text(text(stripped))
        variants[f"without {group}"] = path
        resistors, capacitors, total = wiring(lines, members)
        print(f"| {group} | {' '.join(members)} | {resistors} | {capacitors} | {total * 1e15:.2f} |")
    corners = list(sizing.CORNERS)
    print_rows(*table(variants, corners, folder), corners)


def run_scale(extracted, resistance, capacitance, folder):
    lines = parse(extracted.read_text())
    factors = {f"Rw x {resistance:g}, Cw x {capacitance:g}": (resistance, capacitance),
               f"Rw x {resistance:g}": (resistance, 1.0), f"Cw x {capacitance:g}": (1.0, capacitance)}
    variants = {"extracted": extracted}
    for row, (r, c) in factors.items():
        path = folder / f"comparator_rc_r{r:g}_c{c:g}.spice"
        path.write_text(text(scale(lines, r, c)))
        variants[row] = path
    print_rows(*table(variants, [MARGIN_CORNER], folder), [MARGIN_CORNER])


def imbalance_main(netlist, step, folder):
    if not netlist.is_file():
        print(f"strip_parasitics: no netlist {netlist}")
        return 1
    if not step > 0:
        print(f"strip_parasitics: a step of {step:g} F, not positive")
        return 1
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run_imbalance(netlist.resolve(), step, folder)
    except (NetlistError, sizing.RunError) as error:
        print(f"strip_parasitics: {error}")
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path, nargs="?", help='an "rc" extraction of .subckt comparator')
    parser.add_argument("--schematic", type=Path, default=sizing.NETLIST, help="the schematic's netlist")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="where the copies and runs go")
    parser.add_argument("--scale", nargs=2, type=float, metavar=("R", "C"),
                        help=f"scale every Rw by R and every Cw by C, at {MARGIN_CORNER}")
    parser.add_argument("--imbalance", type=Path, metavar="NETLIST",
                        help="trip shift against a capacitor between two nets of this netlist")
    parser.add_argument("--step", type=float, metavar="FARAD", help=f"the capacitor, {STEP_F:g} F by default")
    args = parser.parse_args(argv)
    if args.imbalance:
        if args.extracted or args.scale:
            print("strip_parasitics: --imbalance takes no other netlist and no --scale")
            return 1
        return imbalance_main(args.imbalance, STEP_F if args.step is None else args.step, args.folder)
    if args.step is not None:
        print("strip_parasitics: --step only with --imbalance")
        return 1
    if args.extracted is None:
        print("strip_parasitics: no extracted netlist")
        return 1
    for path in (args.extracted,) if args.scale else (args.extracted, args.schematic):
        if not path.is_file():
            print(f"strip_parasitics: no netlist {path}")
            return 1
    if args.scale and min(args.scale) <= 0:
        print(f"strip_parasitics: scales {args.scale[0]:g} and {args.scale[1]:g}, not both positive")
        return 1
    folder = args.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if args.scale:
            run_scale(args.extracted.resolve(), *args.scale, folder)
        else:
            run_strip(args.extracted.resolve(), args.schematic.resolve(), folder)
    except (NetlistError, sizing.RunError) as error:
        print(f"strip_parasitics: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
