"""The conversion schedule of the 2.5-bit/cycle SAR core as data, which every other module of
walledcap.sar reads (the 2.5-bit/cycle paper, sections "Input Level Lifting Technique" and
"Digital Code Error Correction", Fig. 4)."""

from dataclasses import dataclass

SIDES = ("p", "n")
# unit capacitors of each group, one side
UNITS = {
    "C1a": 128, "C1b": 128, "C2a": 64, "C2b": 64, "C3a": 32, "C3b": 32,
    "C4a": 16, "C4b": 16, "C5a": 8, "C5b": 8,
    "C6": 8, "C7": 4, "C8": 2, "C9": 1, "Cd": 1,
}
GROUPS = tuple(UNITS)
SPLIT = ("C1", "C2", "C3", "C4", "C5")      # switched split-monotonic
MONOTONIC = ("C6", "C7", "C8", "C9")        # switched monotonic
# bottom plates at sampling, 1 at vref and 0 at ground
SAMPLE_STATE = {g: (1 if g.endswith("a") or g in MONOTONIC else 0) for g in GROUPS}
SUBDAC_BITS = 4      # threshold levels from a 4-bit sub-DAC of vref (the 2.5-bit/cycle paper, section 2)
N_BITS = 10


def members(cap):
    """The groups that make capacitor C_k, its two halves or itself."""
    return (cap + "a", cap + "b") if cap in SPLIT else (cap,)


def units(cap):
    """Unit capacitors of C_k on one side."""
    return sum(UNITS[g] for g in members(cap))


@dataclass(frozen=True)
class Cycle:
    number: int
    comparator: str           # "coarse" for six single-ended comparisons, "fine" for one differential
    lift_up: tuple = ()       # b halves pulled up on both sides at the start of the cycle
    lift_down: tuple = ()     # b halves pulled down again (recovered) at the start of the cycle
    sets: tuple = ()          # capacitors set after the decision, largest first


CYCLES = (
    Cycle(1, "coarse", lift_up=("C3b",), sets=("C1", "C2")),
    Cycle(2, "coarse", lift_up=("C5b",), lift_down=("C3b",), sets=("C3", "C4")),
    Cycle(3, "fine", lift_down=("C5b",), sets=("C5",)),
    Cycle(4, "fine", sets=("C6",)),
    Cycle(5, "fine", sets=("C7",)),
    Cycle(6, "fine", sets=("C8",)),
    Cycle(7, "fine", sets=("C9",)),
    Cycle(8, "fine"),                         # the last bit, no capacitor follows
)
COARSE = tuple(c for c in CYCLES if c.comparator == "coarse")


def weight_lsb(cap):
    """Weight of C_k on d in LSB (vref/512 on d), which is its unit count."""
    return units(cap)


def backend_lsb(cycle_number):
    """The largest |d| residue in LSB that the cycles after this one still convert, the
    weights of every capacitor set later plus the last bit's half-LSB step rounded to one LSB
    (C3..C9 + 1 = 128 after cycle 1 and C5..C9 + 1 = 32 after cycle 2)."""
    later = [cap for c in CYCLES if c.number > cycle_number for cap in c.sets]
    return sum(weight_lsb(cap) for cap in later) + 1
