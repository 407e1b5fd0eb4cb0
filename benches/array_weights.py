"""Weights and top-plate parasitics of dac_array from its extracted netlist (signoff's "c"
extraction), checked at one point against the hand calculation of the kit's model.

For a group G of side s (C1a and C9 by default) it sums, between the side's top plate and the
group's bottom pin:
- the cap_cmim devices: each 1.5 fF/um2 x w l + 0.04 fF/um x 2 (w + l) (cmim_core, typical);
- the wiring capacitors that the extraction adds between the same two nets.
The hand figure is units x (1.5 fF/um2 x 6.25 um2 + 0.04 fF/um x 10 um) = units x 9.775 fF.
It also prints each top plate's capacitance to ground (vss and the substrate) and between the
two top plates.

    python benches/array_weights.py NETLIST      prints "name = number" lines; exits 1 on a
                                                 missing, garbled or incomplete netlist, or
                                                 when the devices differ from the hand figure
                                                 by 2 % or more
"""

import re
import sys
from collections import defaultdict

AREA_FF_UM2 = 1.5
PERIM_FF_UM = 0.040
UNIT_W = UNIT_L = 2.5             # um, cap_unit
UNITS = {"c1a": 128, "c9": 1}     # the groups checked, units a side
LIMIT_PCT = 2.0
TOPS = {"p": "dacp", "n": "dacn"}
GROUNDS = ("vss", "untied_substrate", "0")

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class NetlistError(ValueError):
    pass


def number(text):
    """A SPICE number with an optional scale suffix (2.5u, 1.5e-16)."""
    m = re.fullmatch(r"([-+]?[\d.]+(?:[eE][-+]?\d+)?)([fpnum]?)", text.strip())
    if not m:
        raise NetlistError(f"not a number: {text!r}")
    return float(m.group(1)) * _SI[m.group(2)]


def read(text):
    """(devices, wiring) of an extracted netlist: devices = [(plus, minus, w_um, l_um)] of
    cap_cmim; wiring = {(net_a, net_b): farad} of its C lines, both orders."""
    if ".subckt" not in text.lower():
        raise NetlistError("no .subckt in the netlist")
    devices, wiring = [], defaultdict(float)
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0][0] in "Xx" and "cap_cmim" in words:
            k = words.index("cap_cmim")
            plus, minus = words[1], words[2]
            params = dict(w.split("=", 1) for w in words[k + 1:] if "=" in w)
            if "w" not in params or "l" not in params:
                raise NetlistError(f"cap_cmim without w or l: {line}")
            m = int(number(params.get("m", "1")))
            for _ in range(m):
                devices.append((plus, minus, number(params["w"]) * 1e6, number(params["l"]) * 1e6))
        elif words[0][0] in "Cc":
            if len(words) < 4:
                raise NetlistError(f"a capacitor line without a value: {line}")
            value = number(words[3])
            wiring[(words[1], words[2])] += value
            wiring[(words[2], words[1])] += value
    if not devices:
        raise NetlistError("no cap_cmim device in the netlist")
    return devices, wiring


def hand_ff(w, l):
    return AREA_FF_UM2 * w * l + PERIM_FF_UM * 2 * (w + l)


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
            dev = sum(hand_ff(w, l) for _, _, w, l in mine)
            wire = wiring.get((top, bottom), 0.0) * 1e15
            hand = units * hand_ff(UNIT_W, UNIT_L)
            out[f"{bottom}_units"] = len(mine)
            out[f"{bottom}_device_ff"] = dev
            out[f"{bottom}_wiring_ff"] = wire
            out[f"{bottom}_hand_ff"] = hand
            out[f"{bottom}_device_err_pct"] = 100 * (dev - hand) / hand
            out[f"{bottom}_total_err_pct"] = 100 * (dev + wire - hand) / hand
    for side, top in TOPS.items():
        out[f"{top}_to_ground_ff"] = sum(wiring.get((top, g), 0.0) for g in GROUNDS) * 1e15
        out[f"{top}_array_ff"] = sum(hand_ff(w, l) for p, _, w, l in devices if p == top)
    out["dacp_to_dacn_ff"] = wiring.get(("dacp", "dacn"), 0.0) * 1e15
    return out


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: array_weights.py NETLIST")
        return 1
    try:
        with open(args[0]) as f:
            text = f.read()
        out = figures(text)
    except (OSError, NetlistError) as e:
        print(f"array_weights: {e}")
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.4g}")
    bad = [n for n in out if n.endswith("_device_err_pct") and abs(out[n]) >= LIMIT_PCT]
    for n in bad:
        print(f"array_weights: {n} = {out[n]:.3g} % is outside +-{LIMIT_PCT} %")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
