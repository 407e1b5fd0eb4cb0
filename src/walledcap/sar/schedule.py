"""The conversion schedule of the 2.5-bit/cycle SAR core, as data (architecture, section 6.2;
the 2.5-bit/cycle paper, sections "Input Level Lifting Technique" and "Digital Code Error
Correction", Fig. 4).

Every other module reads the schedule from here: the thresholds, the truth and correction
tables, the behavioural loop and the Verilog test bench's reference. Nothing here is a
threshold level: those follow from the weights (walledcap.sar.thresholds).

Groups and sides. Each side (p, n) holds C1..C9 = 256, 128, 64, 32, 16, 8, 4, 2, 1 unit
capacitors and one dummy-weight unit, 512 in all. C1..C5 are split in halves a and b.
At sampling the a halves and C6..C9 sit at vref, the b halves and the dummy at ground.

Switching. A split-monotonic step of C_k lowers d = V_DAC,p - V_DAC,n by C_k/512 x vref:
the p side's a half falls from vref to ground and the n side's b half rises from ground to
vref, so the common mode stays put; a negative step does the mirror image. A monotonic step
of C6..C9 drops the higher side's capacitor from vref to ground (the common mode falls by half
the step). A lift pulls a b half up on both sides: both top plates rise, d is unchanged.
"""

from dataclasses import dataclass

SIDES = ("p", "n")
# Unit capacitors of each group on one side (architecture, section 6.1).
UNITS = {
    "C1a": 128, "C1b": 128, "C2a": 64, "C2b": 64, "C3a": 32, "C3b": 32,
    "C4a": 16, "C4b": 16, "C5a": 8, "C5b": 8,
    "C6": 8, "C7": 4, "C8": 2, "C9": 1, "Cd": 1,
}
GROUPS = tuple(UNITS)
SPLIT = ("C1", "C2", "C3", "C4", "C5")      # switched split-monotonic
MONOTONIC = ("C6", "C7", "C8", "C9")        # switched monotonic
# Bottom-plate level at sampling: 1 = vref, 0 = ground.
SAMPLE_STATE = {g: (1 if g.endswith("a") or g in MONOTONIC else 0) for g in GROUPS}
SUBDAC_BITS = 4      # the threshold levels come from a 4-bit sub-DAC of vref (the paper, section 2)
N_BITS = 10


def members(cap):
    """The groups that make capacitor C_k: its two halves, or itself."""
    return (cap + "a", cap + "b") if cap in SPLIT else (cap,)


def units(cap):
    """Unit capacitors of C_k on one side."""
    return sum(UNITS[g] for g in members(cap))


@dataclass(frozen=True)
class Cycle:
    number: int
    comparator: str           # "coarse": six single-ended comparisons; "fine": one differential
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
    Cycle(8, "fine"),                         # the last bit: no capacitor follows
)
COARSE = tuple(c for c in CYCLES if c.comparator == "coarse")


def weight_lsb(cap):
    """Weight of C_k on d in LSB (vref/512 on d): its unit count."""
    return units(cap)


def backend_lsb(cycle_number):
    """The largest |d| residue, in LSB, that the cycles after this one still convert: the
    weights of every capacitor set later plus the last bit's half-LSB step rounded to one LSB
    (C3..C9 + 1 = 128 after cycle 1; C5..C9 + 1 = 32 after cycle 2)."""
    later = [cap for c in CYCLES if c.number > cycle_number for cap in c.sets]
    return sum(weight_lsb(cap) for cap in later) + 1
