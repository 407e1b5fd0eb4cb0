"""The noise bench at one corner against a hand figure from the preamp's gm at the trip point."""

import argparse
import math
import os
import pathlib
import re
import sys
import tempfile
import tomllib

from walledcap import bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sar_core.limits.toml"
NETLIST = ROOT / "build" / "netlist" / "comparator.spice"
KIT = "ihp-sg13g2/libs.tech/ngspice"
NGSPICE = "ngspice"
NGSPICE_TIMEOUT_S = 300
BOLTZMANN = 1.380649e-23
STOP_HZ = 1e9

# Long-channel channel noise factor. The hand figure leaves out flicker noise, the induced gate
# noise and the channel noise above 2/3 gm that the kit's models give in moderate inversion,
# all of which only add, so the bench is expected above it, and a factor of 2 either way falls
# outside the band.
GAMMA = 2 / 3
RATIO_LOW = 1.0
RATIO_HIGH = 1.6

# devices whose drain current reaches each preamp output: the pMOS half, the diode load, the
# fold mirror's output and, through that mirror, its reference and the nMOS half
SIDES = {
    "preamp_p": {"input": "input_p_a", "load": "load_a", "mirror_out": "fold_n_out", "mirror_ref": "fold_n_ref",
                 "folded": "input_n_b"},
    "preamp_n": {"input": "input_p_b", "load": "load_b", "mirror_out": "fold_p_out", "mirror_ref": "fold_p_ref",
                 "folded": "input_n_a"},
}
KINDS = {"input": "p", "load": "n", "mirror_out": "p", "mirror_ref": "p", "folded": "n"}
MODELS = {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class CheckError(RuntimeError):
    pass


def corner_of(name, limits=LIMITS):
    """(process, vdd, temp, {parameter: value}) of a corner of the locked limits."""
    try:
        corners = {c["name"]: c for c in tomllib.loads(pathlib.Path(limits).read_text())["corner"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"no corners in {limits}: {error}") from None
    if name not in corners:
        raise CheckError(f"corner {name} is not in {limits}")
    corner = corners[name]
    return corner["process"], corner["vdd"], corner["temp"], corner.get("params", {})


def header(folder, corner):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    kit = pathlib.Path(pdk_root) / KIT
    try:
        (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text())
    except OSError as error:
        raise CheckError(f"no kit .spiceinit: {error}") from None
    process, vdd, temp, params = corner
    values = " ".join(f"{key}={value}" for key, value in {"vdd": vdd, **params}.items())
    return [f".lib {kit}/models/cornerMOShv.lib mos_{process}", f".temp {temp}", f".param {values}"]


def devices(text):
    """{name: (model, w, l, drain, gate, source, m)} of the kit's hv transistors called in a
    netlist, names in lower case."""
    found = {}
    for line in text.lower().replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].startswith("x") or fields[5] not in MODELS.values():
            continue
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        try:
            size = [round(bench.spice_number(values[key]) / 1e-6, 4) for key in ("w", "l")]
            multiplier = int(values.get("m", "1"))
        except (KeyError, ValueError):
            raise CheckError(f"unreadable size in: {line.strip()}") from None
        found[fields[0]] = (fields[5], *size, *fields[1:4], multiplier)
    return found


def base(net):
    """The net a node of magic's extraction belongs to: inp__label0xt3 is inp."""
    return net.split("__")[0]


def units(schematic, extracted):
    """{device: [instance of the extracted netlist]} for every device of SIDES: the extracted
    devices of the same model, size, gate and pair of channel nets, one for each of the
    schematic device's m. Extraction may swap drain and source, so the pair is unordered."""
    wanted = {device for side in SIDES.values() for device in side.values()}
    drawn = devices(schematic)
    laid_out = devices(extracted)
    keys = {}
    for device in sorted(wanted):
        if f"xm{device}" not in drawn:
            raise CheckError(f"xm{device} is not in the schematic netlist")
        model, width, length, drain, gate, source, _ = drawn[f"xm{device}"]
        keys[device] = (model, width, length, gate, frozenset((drain, source)))
    if len(set(keys.values())) < len(keys):
        raise CheckError("two devices of the preamp have the same model, size and nets")
    found = {device: [] for device in keys}
    for name, (model, width, length, drain, gate, source, _) in laid_out.items():
        key = (model, width, length, base(gate), frozenset((base(drain), base(source))))
        for device, wanted_key in keys.items():
            if key == wanted_key:
                found[device].append(name)
    for device, names in found.items():
        if len(names) != drawn[f"xm{device}"][6]:
            raise CheckError(f"{len(names)} extracted units of {device}, the schematic has {drawn[f'xm{device}'][6]}")
    return found


def probes(instances=None):
    """Control lines that print gm of every device of SIDES at the operating point, summed over
    its instances, which default to the schematic's xm<device>."""
    lines = []
    for side in SIDES.values():
        for role, device in side.items():
            name = f"gm_{device}"
            model = MODELS[KINDS[role]]
            terms = [f"@n.xdut.{instance}.n{model}[gm]" for instance in (instances or {}).get(device, [f"xm{device}"])]
            lines += [f"let {name} = {' + '.join(terms)}", f"print {name}"]
    return lines


def deck(bench_text, head, netlist, instances=None):
    """The noise bench as signoff runs it, with an operating point at the trip point and the
    devices' gm printed after its own lines."""
    title, _, body = bench_text.partition("\n")
    circuit, control = body.split(".control", 1)
    control = control.split(".endc")[0]
    return "\n".join([title, *head, f".include {netlist}", circuit + ".control" + control.rstrip(),
                      "setplot dc1", "op", *probes(instances), ".endc", ".end", ""])


def readings(log):
    """{name: value} of the 'name = number' lines of a log; CheckError on a line that voids the run."""
    try:
        return bench.logged_values(log, VALUE)
    except bench.BenchError as error:
        raise CheckError(str(error)) from None


def reading(found, name):
    try:
        return bench.reading(found, name)
    except bench.BenchError as error:
        raise CheckError(str(error)) from None


def hand_vn_mv(gm, temp_c, start_hz, stop_hz=STOP_HZ):
    """Input-referred rms noise in mV of the preamp: the drain noise currents of both outputs,
    the mirrored ones scaled by the mirror's gain, over the differential transconductance, white
    from start_hz to stop_hz. gm is {device: S}."""
    for device, value in gm.items():
        if not (math.isfinite(value) and value > 0):
            raise CheckError(f"gm of {device} is {value}, not a positive number")
    four_kt = 4 * BOLTZMANN * (temp_c + 273.15)
    noise = 0.0
    transconductance = 0.0
    for side in SIDES.values():
        gain = gm[side["mirror_out"]] / gm[side["mirror_ref"]]
        noise += four_kt * GAMMA * (gm[side["input"]] + gm[side["load"]] + gm[side["mirror_out"]]
                                    + gain ** 2 * (gm[side["mirror_ref"]] + gm[side["folded"]]))
        transconductance += (gm[side["input"]] + gain * gm[side["folded"]]) / 2
    density = noise / transconductance ** 2
    return 1e3 * math.sqrt(density * (stop_hz - start_hz))


def judge(figure, hand):
    """A message when figure / hand lies outside RATIO_LOW to RATIO_HIGH, else None."""
    if not (math.isfinite(figure) and math.isfinite(hand)) or hand <= 0:
        return f"no usable figures (bench {figure}, hand {hand})"
    ratio = figure / hand
    if not RATIO_LOW <= ratio <= RATIO_HIGH:
        return f"bench {figure:.4g} mV is {ratio:.3f} times the hand figure {hand:.4g} mV, outside {RATIO_LOW:g} to {RATIO_HIGH:g}"
    return None


def figures(found, corner):
    """(bench vn_rms_mv, hand figure mV, {device: gm}) from the readings of one run."""
    gm = {device: reading(found, f"gm_{device}") for side in SIDES.values() for device in side.values()}
    _, _, temp, params = corner
    if "fs" not in params:
        raise CheckError("the corner gives no fs")
    return reading(found, "vn_rms_mv"), hand_vn_mv(gm, temp, params["fs"] / 4096), gm


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_2v7_125")
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    parser.add_argument("--extracted", type=pathlib.Path,
                        help="run on this extracted netlist, its devices found from the schematic --netlist")
    args = parser.parse_args(argv)
    try:
        corner = corner_of(args.corner)
        for path in filter(None, (args.netlist, args.extracted)):
            if not path.is_file():
                raise CheckError(f"{path} is missing")
        instances = None
        if args.extracted:
            instances = units(args.netlist.read_text(), args.extracted.read_text())
        netlist = (args.extracted or args.netlist).resolve()
        text = (ROOT / "benches" / "noise.sp").read_text()
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            try:
                log = bench.run(folder, "noise_check", deck(text, header(folder, corner), netlist, instances),
                                NGSPICE_TIMEOUT_S, program=NGSPICE, env=dict(os.environ, PDK="ihp-sg13g2"))
            except bench.BenchError as error:
                raise CheckError(str(error)) from None
        figure, hand, gm = figures(readings(log), corner)
    except (CheckError, OSError) as error:
        print(f"noise_check: {error}")
        return 1

    for device, value in gm.items():
        print(f"gm_{device}_us = {value * 1e6:.3f}")
    print(f"vn_rms_mv = {figure:.4f}")
    print(f"vn_hand_mv = {hand:.4f}")
    print(f"ratio = {figure / hand:.3f}")
    message = judge(figure, hand)
    if message:
        print(f"noise_check: {message}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
