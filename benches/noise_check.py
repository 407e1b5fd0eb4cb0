"""The noise bench's two parts at one corner against hand figures from the gm it printed."""

import argparse
import math
import pathlib
import re
import sys
import tomllib

from walledcap import bench

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "sar_core.limits.toml"
RUNS = ROOT / "build" / "signoff" / "sar_core" / "spec" / "noise"
BOLTZMANN = 1.380649e-23

# Long-channel channel noise factor. The preamp's hand figure leaves out flicker noise, the
# induced gate noise and the channel noise above 2/3 gm that the kit's models give in moderate
# inversion, all of which only add, so the bench is expected above it.
GAMMA = 2 / 3
PREAMP_RATIO = (1.0, 1.6)

# The latch's hand figure counts the input pair alone, integrating its noise current from clk's
# rise to the start of regeneration at its gm there. The noise of the cross pairs and the tail,
# which the bench also injects, only adds, so the bench lies above it by more than the preamp
# does. The band's ends lie 1.9 times apart.
LATCH_RATIO = (1.1, 2.1)

# the bench's root sum of squares, to its printed precision
COMBINED_TOLERANCE = 1e-4

# devices whose drain current reaches each preamp output: the pMOS half, the diode load, the
# fold mirror's output and, through that mirror, its reference and the nMOS half
SIDES = {
    "preamp_p": {"input": "input_p_a", "load": "load_a", "mirror_out": "fold_n_out", "mirror_ref": "fold_n_ref",
                 "folded": "input_n_b"},
    "preamp_n": {"input": "input_p_b", "load": "load_b", "mirror_out": "fold_p_out", "mirror_ref": "fold_p_ref",
                 "folded": "input_n_a"},
}
LATCH_INPUTS = ("latch_input_a", "latch_input_b")

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class CheckError(RuntimeError):
    pass


def temperature_of(name, limits=LIMITS):
    """The temperature in C of a corner of the locked limits."""
    try:
        corners = {c["name"]: c for c in tomllib.loads(pathlib.Path(limits).read_text())["corner"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"no corners in {limits}: {error}") from None
    if name not in corners:
        raise CheckError(f"corner {name} is not in {limits}")
    return corners[name]["temp"]


def readings(log):
    """{name: value} of the 'name = number' lines of the bench's output; CheckError on a line
    that voids the run or a name printed twice."""
    try:
        return bench.logged_values(log, VALUE)
    except bench.BenchError as error:
        raise CheckError(str(error)) from None


def positive(found, name):
    try:
        value = bench.reading(found, name)
    except bench.BenchError as error:
        raise CheckError(str(error)) from None
    if not value > 0:
        raise CheckError(f"{name} is {value:g}, not a positive number")
    return value


def four_kt(temp_c):
    return 4 * BOLTZMANN * (temp_c + 273.15)


def preamp_density(gm, temp_c):
    """Input-referred white noise density in V^2/Hz of the preamp: the drain noise currents of
    both outputs, the mirrored ones scaled by the mirror's gain, over the differential
    transconductance. gm is {device: S}."""
    noise = 0.0
    transconductance = 0.0
    for side in SIDES.values():
        gain = gm[side["mirror_out"]] / gm[side["mirror_ref"]]
        noise += four_kt(temp_c) * GAMMA * (gm[side["input"]] + gm[side["load"]] + gm[side["mirror_out"]]
                                            + gain ** 2 * (gm[side["mirror_ref"]] + gm[side["folded"]]))
        transconductance += (gm[side["input"]] + gain * gm[side["folded"]]) / 2
    return noise / transconductance ** 2


def preamp_hand_mv(gm, temp_c, bandwidth_hz):
    """The preamp's rms noise in mV at its output over its gain: the white density through one
    pole at bandwidth_hz, whose noise bandwidth is pi/2 times the pole's."""
    return 1e3 * math.sqrt(preamp_density(gm, temp_c) * math.pi / 2 * bandwidth_hz)


def latch_hand_mv(gm_inputs, temp_c, integration_s, preamp_gain):
    """The latch's rms noise in mV at the comparator's input: the input pair's noise charge over
    integration_s against the charge of its signal current, referred back through the preamp's
    gain. With both halves at gm it is sqrt(4kT gamma / (gm T)) / A."""
    total = sum(gm_inputs)
    noise_charge = math.sqrt(four_kt(temp_c) * GAMMA * total * integration_s / 2)
    signal_charge_a_volt = total / 2 * integration_s
    return 1e3 * noise_charge / signal_charge_a_volt / preamp_gain


def judge(part, figure, hand, band):
    """A message when figure / hand lies outside band, else None."""
    low, high = band
    if not (math.isfinite(figure) and math.isfinite(hand)) or hand <= 0:
        return f"{part}: no usable figures (bench {figure}, hand {hand})"
    ratio = figure / hand
    if not low <= ratio <= high:
        return f"{part}: bench {figure:.4g} mV is {ratio:.3f} times the hand figure {hand:.4g} mV, outside {low:g} to {high:g}"
    return None


def figures(found, temp_c):
    """{name: value} of the bench's parts, their hand figures and ratios from one corner's output."""
    gm = {device: positive(found, f"gm_{device}_us") * 1e-6 for side in SIDES.values() for device in side.values()}
    latch_gm = [positive(found, f"gm_{device}_us") * 1e-6 for device in LATCH_INPUTS]
    result = {name: positive(found, name) for name in ("preamp_mv", "latch_mv", "vn_rms_mv")}
    result["preamp_hand_mv"] = preamp_hand_mv(gm, temp_c, positive(found, "preamp_bandwidth_mhz") * 1e6)
    result["latch_hand_mv"] = latch_hand_mv(latch_gm, temp_c, positive(found, "regeneration_ns") * 1e-9,
                                            positive(found, "preamp_gain"))
    result["preamp_ratio"] = result["preamp_mv"] / result["preamp_hand_mv"]
    result["latch_ratio"] = result["latch_mv"] / result["latch_hand_mv"]
    result["combined_mv"] = math.hypot(result["preamp_mv"], result["latch_mv"])
    return result


def messages(result):
    found = [judge("preamp", result["preamp_mv"], result["preamp_hand_mv"], PREAMP_RATIO),
             judge("latch", result["latch_mv"], result["latch_hand_mv"], LATCH_RATIO)]
    if not abs(result["vn_rms_mv"] - result["combined_mv"]) <= COMBINED_TOLERANCE * result["combined_mv"]:
        found.append(f"vn_rms_mv {result['vn_rms_mv']:.6g} is not the root sum of squares of its parts, "
                     f"{result['combined_mv']:.6g}")
    return [message for message in found if message]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="ss_2v7_125")
    parser.add_argument("--log", type=pathlib.Path,
                        help="the bench's output at the corner, by default that of the last signoff run")
    args = parser.parse_args(argv)
    log = args.log or RUNS / args.corner / "command.log"
    try:
        temp_c = temperature_of(args.corner)
        if not log.is_file():
            raise CheckError(f"{log} is missing")
        result = figures(readings(log.read_text()), temp_c)
    except (CheckError, OSError) as error:
        print(f"noise_check: {error}")
        return 1

    print(f"noise_check at {args.corner}, output of the noise bench in {log}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    found = messages(result)
    for message in found:
        print(f"noise_check: {message}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
