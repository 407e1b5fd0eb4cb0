"""Weights and top-plate parasitics of dac_array from its extracted netlist, against the hand
calculation of the kit's cap_cmim model."""

import sys
from collections import defaultdict

from walledcap import bench

AREA_FF_UM2 = 1.5                 # cmim_core, typical
PERIMETER_FF_UM = 0.040
UNIT_W = UNIT_L = 2.5             # um, cap_unit
UNITS = {"c1a": 128, "c9": 1}     # the groups checked, units a side
LIMIT_PCT = 2.0
TOPS = {"p": "dacp", "n": "dacn"}
GROUNDS = ("vss", "untied_substrate", "0")
DEVICE_PARAMETERS = ("w", "l", "m")

DEVICE_NOTE = ("the device figures apply the hand formula to the netlist's own w and l, so they "
               "catch a unit count or a unit size only")

class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE number with an optional scale suffix (2.5u, 1.5e-16)."""
    try:
        return bench.spice_number(text)
    except ValueError as error:
        raise NetlistError(str(error)) from None


def _device(words, line):
    """(plus, minus, w_um, l_um, count) of a cap_cmim call."""
    if len(words) < 4 or words[3] != "cap_cmim":
        raise NetlistError(f"a subcircuit call other than cap_cmim: {line}")
    params = {}
    for word in words[4:]:
        key, equals, value = word.partition("=")
        if not equals or key not in DEVICE_PARAMETERS:
            raise NetlistError(f"cap_cmim with a parameter other than {', '.join(DEVICE_PARAMETERS)}: {line}")
        params[key] = value
    if "w" not in params or "l" not in params:
        raise NetlistError(f"cap_cmim without w or l: {line}")
    count = number(params.get("m", "1"))
    if count < 1 or count != int(count):
        raise NetlistError(f"cap_cmim with m not a whole number of devices: {line}")
    return words[1], words[2], number(params["w"]) * 1e6, number(params["l"]) * 1e6, int(count)


def read(text):
    """(devices, wiring) of an extracted netlist: devices = [(plus, minus, w_um, l_um)] of
    cap_cmim; wiring = {(net_a, net_b): farad} of its C lines, both orders."""
    devices, wiring = [], defaultdict(float)
    ports = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()

        # the lines signoff's "c" extraction of dac_array writes
        if head == ".subckt":
            if ports is not None:
                raise NetlistError(f"a second .subckt: {line}")
            ports = set(words[2:])
            continue
        if head == ".ends":
            continue
        if ports is None:
            raise NetlistError(f"a line before the .subckt: {line}")
        if head.startswith("+"):
            raise NetlistError(f"a continuation line, which this reader does not join: {line}")
        if head[0] == "x":
            plus, minus, w, l, count = _device(words, line)
            nets = (plus, minus)
            devices += [(plus, minus, w, l)] * count
        elif head[0] == "c":
            if len(words) != 4:
                raise NetlistError(f"a capacitor line not of the form C a b value: {line}")
            nets = (words[1], words[2])
            value = number(words[3])
            wiring[nets] += value
            wiring[nets[::-1]] += value
        elif head[0] == "r":
            # only the substrate's ties to ground are expected; a resistor between other nets
            # means an "rc" extraction, whose split nets these sums would miss
            if len(words) != 4 or not set(words[1:3]) <= set(GROUNDS):
                raise NetlistError(f"a resistor other than a tie between the ground nets: {line}")
            number(words[3])
            continue
        else:
            raise NetlistError(f"a line this reader does not know: {line}")

        strangers = [net for net in nets if net not in ports and net not in GROUNDS]
        if strangers:
            raise NetlistError(f"net {strangers[0]} is neither a port nor one of the ground nets "
                               f"{', '.join(GROUNDS)}: {line}")

    if ports is None:
        raise NetlistError("no .subckt in the netlist")
    if not devices:
        raise NetlistError("no cap_cmim device in the netlist")
    return devices, wiring


def hand_ff(w, l):
    return AREA_FF_UM2 * w * l + PERIMETER_FF_UM * 2 * (w + l)


def figures(text):
    """{name: value} of the check, fF and %."""
    devices, wiring = read(text)
    out = {}
    for group, units in UNITS.items():
        for side, top in TOPS.items():
            bottom = f"{group}_{side}"
            mine = [d for d in devices if d[0] == top and d[1] == bottom]
            if not mine:
                raise NetlistError(f"no cap_cmim between {top} and {bottom}")
            device = sum(hand_ff(w, l) for _, _, w, l in mine)
            wire = wiring.get((top, bottom), 0.0) * 1e15
            hand = units * hand_ff(UNIT_W, UNIT_L)
            out[f"{bottom}_units"] = len(mine)
            out[f"{bottom}_device_ff"] = device
            out[f"{bottom}_wiring_ff"] = wire
            out[f"{bottom}_hand_ff"] = hand
            out[f"{bottom}_device_err_pct"] = 100 * (device - hand) / hand
            out[f"{bottom}_total_err_pct"] = 100 * (device + wire - hand) / hand
    for side, top in TOPS.items():
        ground = sum(wiring.get((top, net), 0.0) for net in GROUNDS) * 1e15
        if ground <= 0:
            raise NetlistError(f"{top} has no capacitance to {', '.join(GROUNDS)}")
        out[f"{top}_to_ground_ff"] = ground
        out[f"{top}_array_ff"] = sum(hand_ff(w, l) for plus, _, w, l in devices if plus == top)
    out["dacp_to_dacn_ff"] = wiring.get(("dacp", "dacn"), 0.0) * 1e15
    return out


def failures(out):
    """The messages of the device figures that lie LIMIT_PCT or more from the hand figure."""
    return [f"{name} = {value:.3g} % is outside +-{LIMIT_PCT} %"
            for name, value in out.items() if name.endswith("_device_err_pct") and abs(value) >= LIMIT_PCT]


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: array_weights.py NETLIST")
        return 1
    try:
        with open(args[0]) as f:
            text = f.read()
        out = figures(text)
    except (OSError, UnicodeDecodeError, NetlistError) as error:
        print(f"array_weights: {error}")
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.4g}")
    print(f"note: {DEVICE_NOTE}")
    bad = failures(out)
    for message in bad:
        print(f"array_weights: {message}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
