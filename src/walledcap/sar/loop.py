"""Behavioural loop of the SAR core with charge-conserving top plates, the schedule, the
derived coarse levels, the correction table and seven comparators."""

from dataclasses import dataclass, field

import numpy as np

from . import correction, schedule, thresholds

CAPS = ("C1", "C2", "C3", "C4", "C5", "C6", "C7", "C8", "C9")
N_COMPARATORS = 7          # coarse p0 p1 p2 (ascending level), coarse n0 n1 n2, fine


def _nominal_split(number):
    """{q: (s_hi, s_lo)} of a coarse cycle from the nominal weights, the capacitors whose
    sum makes step q with as few switched as possible (step W_lo is C_lo alone, not C_hi - C_lo)."""
    hi, lo = (schedule.weight_lsb(cap) for cap in schedule.COARSE[number - 1].sets)
    out = {}
    for q in range(-3, 4):
        target = thresholds.steps(number)[q + 3] * thresholds.TOTAL
        ways = [(a, b) for a in (-1, 0, 1) for b in (-1, 0, 1) if a * hi + b * lo == target]
        if ways:
            out[q] = min(ways, key=lambda ab: abs(ab[0]) + abs(ab[1]))
    if len(out) != 7:
        raise ValueError(f"cycle {number}: the steps are not sums of the nominal weights")
    return out


SPLITS = {c.number: _nominal_split(c.number) for c in schedule.COARSE}


def _checked_units(name, units):
    if units is None:
        return dict(schedule.UNITS)
    missing = set(schedule.GROUPS) - set(units)
    extra = set(units) - set(schedule.GROUPS)
    if missing or extra:
        raise ValueError(f"{name}: groups missing {sorted(missing)} or unknown {sorted(extra)}")
    values = np.array([units[g] for g in schedule.GROUPS], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{name}: every group needs a positive, finite capacitance")
    return {g: float(units[g]) for g in schedule.GROUPS}


@dataclass
class Converter:
    """One converter with group capacitances a side (any unit, nominal unit counts if None),
    top-plate parasitics in the same unit, comparator offsets (V, N_COMPARATORS) and noise
    (V rms). The DAC steps and lifts scale by each side's alpha, and the coarse levels do not
    unless levels_track_alpha."""
    units_p: dict = None
    units_n: dict = None
    c_top_p: float = 0.0
    c_top_n: float = 0.0
    vref: float = 2.0
    offsets: np.ndarray = field(default_factory=lambda: np.zeros(N_COMPARATORS))
    noise_rms: float = 0.0
    errors: dict = field(default_factory=dict)     # {coarse cycle: error in V, one for all six or six}
    table: dict = None                             # correction table (walledcap.sar.correction.TABLE)
    levels_track_alpha: bool = False               # levels scaled about vref/2 by alpha, for the study

    def __post_init__(self):
        self.units_p = _checked_units("units_p", self.units_p)
        self.units_n = _checked_units("units_n", self.units_n)
        for name in ("c_top_p", "c_top_n", "vref", "noise_rms"):
            value = float(getattr(self, name))
            if not np.isfinite(value) or value < 0 or (name == "vref" and value == 0):
                raise ValueError(f"{name} = {value} is not a valid value")
            setattr(self, name, value)
        self.offsets = np.asarray(self.offsets, dtype=float)
        if self.offsets.shape != (N_COMPARATORS,) or not np.all(np.isfinite(self.offsets)):
            raise ValueError(f"offsets: {N_COMPARATORS} finite values needed (coarse p0..p2, n0..n2, fine)")
        self.table = self.table or correction.TABLE
        for number, error in self.errors.items():
            if number not in {c.number for c in schedule.COARSE}:
                raise ValueError(f"errors: cycle {number} is not a coarse cycle")
            error = np.broadcast_to(np.asarray(error, dtype=float), (6,))
            if not np.all(np.isfinite(error)):
                raise ValueError(f"errors: cycle {number} has a value that is not finite")
            self.errors[number] = error
        # coarse levels of each side (V)
        self.levels = {}
        for c in schedule.COARSE:
            base = np.array([float(t) for t in thresholds.levels(c.number)]) * self.vref
            for side in schedule.SIDES:
                scale = self.alpha(side) if self.levels_track_alpha else 1.0
                self.levels[c.number, side] = self.vref / 2 + scale * (base - self.vref / 2)

    def alpha(self, side):
        units = self.units_p if side == "p" else self.units_n
        c_top = self.c_top_p if side == "p" else self.c_top_n
        total = sum(units.values())
        return total / (total + c_top)

    def convert(self, vinp, vinn, rng=None):
        """Output codes (int array) for sampled inputs vinp, vinn (V, arrays of one shape).
        rng is the seeded numpy Generator of the comparator noise, needed when noise_rms > 0."""
        vinp, vinn = np.broadcast_arrays(np.asarray(vinp, dtype=float), np.asarray(vinn, dtype=float))
        if vinp.size == 0 or not (np.all(np.isfinite(vinp)) and np.all(np.isfinite(vinn))):
            raise ValueError("inputs must be finite and not empty")
        if self.noise_rms > 0 and rng is None:
            raise ValueError("noise_rms > 0 needs a seeded numpy Generator")
        shape = vinp.shape
        vin = {"p": vinp.ravel(), "n": vinn.ravel()}
        size = vin["p"].size
        state = {s: {g: np.full(size, schedule.SAMPLE_STATE[g], dtype=float) for g in schedule.GROUPS}
                 for s in schedule.SIDES}
        caps = {"p": self.units_p, "n": self.units_n}
        total = {s: sum(caps[s].values()) + (self.c_top_p if s == "p" else self.c_top_n) for s in schedule.SIDES}

        def plate(side):
            moved = sum(caps[side][g] * (state[side][g] - schedule.SAMPLE_STATE[g]) for g in schedule.GROUPS)
            return vin[side] + self.vref * moved / total[side]

        def noise():
            return rng.normal(0.0, self.noise_rms, size) if self.noise_rms > 0 else 0.0

        def set_split(cap, s):
            a, b = cap + "a", cap + "b"
            down = s > 0
            up = s < 0
            state["p"][a] = np.where(down, 0.0, state["p"][a])
            state["n"][b] = np.where(down, 1.0, state["n"][b])
            state["p"][b] = np.where(up, 1.0, state["p"][b])
            state["n"][a] = np.where(up, 0.0, state["n"][a])

        def set_monotonic(cap, s):
            state["p"][cap] = np.where(s > 0, 0.0, state["p"][cap])
            state["n"][cap] = np.where(s < 0, 0.0, state["n"][cap])

        # the logic's digital sum with nominal weights, 511.5 + sum of s_k W_k + (last bit - 1/2)
        code = np.full(size, (2 ** schedule.N_BITS - 1) / 2)
        table = np.array(self.table[1]), np.array(self.table[2])
        for cycle in schedule.CYCLES:
            for g in cycle.lift_up:
                for s in schedule.SIDES:
                    state[s][g] = np.ones(size)
            for g in cycle.lift_down:
                for s in schedule.SIDES:
                    state[s][g] = np.zeros(size)
            plate_p, plate_n = plate("p"), plate("n")
            if cycle.comparator == "coarse":
                error = self.errors.get(cycle.number, np.zeros(6))
                levels_p, levels_n = self.levels[cycle.number, "p"], self.levels[cycle.number, "n"]
                p = sum((plate_p + self.offsets[i] + error[i] + noise() > levels_p[i]).astype(int) for i in range(3))
                n = sum((plate_n + self.offsets[3 + i] + error[3 + i] + noise() > levels_n[i]).astype(int)
                        for i in range(3))
                q = table[cycle.number - 1][p, n]
                split = SPLITS[cycle.number]
                for k, cap in enumerate(cycle.sets):
                    s = np.array([split[step][k] for step in range(-3, 4)])[q + 3]
                    set_split(cap, s)
                    code += s * schedule.weight_lsb(cap)
            else:
                bit = (plate_p - plate_n + self.offsets[6] + noise() > 0)
                s = np.where(bit, 1, -1)
                for cap in cycle.sets:
                    (set_split if cap in schedule.SPLIT else set_monotonic)(cap, s)
                    code += s * schedule.weight_lsb(cap)
                if not cycle.sets:
                    code += s * 0.5
        return np.rint(code).astype(int).reshape(shape)

    def convert_d(self, d, vcm=None, rng=None):
        """Codes for differential inputs d (V) about the common mode vcm (vref/2 by default)."""
        vcm = self.vref / 2 if vcm is None else vcm
        d = np.asarray(d, dtype=float)
        return self.convert(vcm + d / 2, vcm - d / 2, rng)


def ideal_code(d, vref=2.0):
    """The ideal 10-bit code of a differential input d (V), with LSB = vref/512 on d, code k
    for d in ((k - 512) LSB, (k - 511) LSB]. An input on a code edge takes the lower code, as
    in the loop, where a comparison exactly at its level does not pass."""
    lsb = vref / 2 ** (schedule.N_BITS - 1)
    k = np.ceil(np.asarray(d, dtype=float) / lsb + 2 ** (schedule.N_BITS - 1)) - 1
    return np.clip(k, 0, 2 ** schedule.N_BITS - 1).astype(int)
