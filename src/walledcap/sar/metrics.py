"""Static and dynamic figures of an N-bit converter, seen only through its output codes 0..2^N-1
for inputs in volts on the differential input."""

from dataclasses import dataclass
from math import gcd, pi

import numpy as np


def _finite_1d(values, name):
    """The values as a non-empty 1-D float array. An empty or not finite one raises ValueError."""
    a = np.asarray(values, dtype=float)
    if a.ndim != 1 or a.size == 0:
        raise ValueError(f"{name}: need a non-empty 1-D array, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: contains NaN or inf")
    return a


def _check_codes(codes, n_bits, name):
    """The codes as a float array. Empty, not finite or outside 0..2^N-1 raises ValueError."""
    c = _finite_1d(codes, name)
    top = 2**n_bits - 1
    if c.min() < 0 or c.max() > top:
        raise ValueError(f"{name}: codes {c.min():g}..{c.max():g} outside 0..{top}")
    return c


def _check_bits(n_bits):
    if int(n_bits) != n_bits or n_bits < 1:
        raise ValueError(f"n_bits must be a positive integer, got {n_bits}")
    return int(n_bits)


def transitions_vec(convert_many, lo, hi, n_bits=10, steps=48):
    """Transition levels T (V), T[k-1] = input at which the output first reaches code k.

    All 2^N-1 bisections of 'code >= k' on [lo, hi] run in lockstep, in `steps` calls of
    convert_many on 2^N-1 inputs down to a bracket of (hi-lo)/2^steps. Returned is the upper end
    of each bracket, the lowest input seen with code >= k. A missing code k gets the same
    level as code k+1 (a zero-width bin); a code never reached gives hi, one reached at lo
    gives lo plus the bracket.
    """
    n_bits = _check_bits(n_bits)
    if not (np.isfinite(lo) and np.isfinite(hi) and lo < hi):
        raise ValueError(f"need finite lo < hi, got lo={lo}, hi={hi}")
    if int(steps) != steps or steps < 1:
        raise ValueError(f"steps must be a positive integer, got {steps}")
    k = np.arange(1, 2**n_bits)
    a = np.full(k.size, float(lo))
    b = np.full(k.size, float(hi))
    for _ in range(int(steps)):
        mid = 0.5 * (a + b)
        code = np.asarray(convert_many(mid))
        if code.shape != mid.shape:
            raise ValueError(f"convert_many returned shape {code.shape}, expected {mid.shape}")
        reached = _check_codes(code, n_bits, "convert_many output") >= k
        b = np.where(reached, mid, b)
        a = np.where(reached, a, mid)
    return b


def transitions(convert, lo, hi, n_bits=10, steps=48):
    """Transition levels T (V) as transitions_vec, for a convert(x) that takes one input."""
    return transitions_vec(lambda xs: np.array([convert(float(x)) for x in xs]),
                           lo, hi, n_bits, steps)


def dnl_inl(T, n_bits=10):
    """DNL and INL (LSB) from transition levels T (V), endpoint fit.

    lsb = (T[-1] - T[0]) / (len(T) - 1) in V. dnl[i] = (T[i+1]-T[i])/lsb - 1 is the DNL of
    code i+1 (the 2^N-2 inner codes), and inl[i] = (T[i]-T[0])/lsb - i is the INL at the
    transition into code i+1. Returns (dnl, inl, lsb).
    """
    n_bits = _check_bits(n_bits)
    T = _finite_1d(T, "T")
    if T.size != 2**n_bits - 1:
        raise ValueError(f"T has {T.size} levels, {n_bits} bits need {2**n_bits - 1}")
    lsb = (T[-1] - T[0]) / (T.size - 1)
    if lsb <= 0:
        raise ValueError(f"last transition {T[-1]:g} V not above first {T[0]:g} V")
    dnl = np.diff(T) / lsb - 1.0
    inl = (T - T[0]) / lsb - np.arange(T.size)
    return dnl, inl, lsb


def worst_abs(values):
    """The entry of largest magnitude, sign kept, and its index (first one on a tie)."""
    v = _finite_1d(values, "values")
    i = int(np.argmax(np.abs(v)))
    return float(v[i]), i


def _is_prime(n):
    return n >= 2 and all(n % d for d in range(2, int(n**0.5) + 1))


def _check_length(n_samples):
    if int(n_samples) != n_samples or n_samples < 8 or n_samples & (n_samples - 1):
        raise ValueError(f"record length must be a power of two >= 8, got {n_samples}")
    return int(n_samples)


@dataclass
class CoherentInput:
    """A coherent sine record plan with the cycles in the record, input frequency (Hz), sample
    times (s), sine phases (rad), and the largest step between neighbouring sampled levels
    of a full-scale sine in LSB (below 1 every code is hit)."""
    cycles: int
    f_in_hz: float
    t_s: np.ndarray
    phase_rad: np.ndarray
    max_step_lsb: float


def coherent_input(n_samples=4096, n_bits=10, fraction=0.1, fs_hz=1.0):
    """Plan a coherent sine with the prime cycle count nearest fraction * n_samples (lower on a
    tie, 3 <= cycles < n_samples/2), sample times n/fs (s) and phases 2*pi*cycles*n/n_samples
    (rad). Prime cycles and a power-of-two length put every sample on a distinct phase."""
    n_samples = _check_length(n_samples)
    n_bits = _check_bits(n_bits)
    if not 0 < fraction < 0.5:
        raise ValueError(f"fraction of the sample rate must be in (0, 0.5), got {fraction}")
    if not (np.isfinite(fs_hz) and fs_hz > 0):
        raise ValueError(f"fs_hz must be positive, got {fs_hz}")
    primes = [p for p in range(3, n_samples // 2) if _is_prime(p)]
    target = fraction * n_samples
    cycles = min(primes, key=lambda p: (abs(p - target), p))
    n = np.arange(n_samples)
    phase = 2 * pi * ((cycles * n) % n_samples) / n_samples
    # largest level step of a full-scale sine, pi 2^N / n_samples LSB
    return CoherentInput(cycles, cycles * fs_hz / n_samples, n / fs_hz, phase,
                         pi * 2**n_bits / n_samples)


@dataclass
class SineFigures:
    """Figures of a sine record, SNDR (dB), ENOB (bits), SFDR (dB) and the carrier's bin."""
    sndr_db: float
    enob_bits: float
    sfdr_db: float
    carrier_bin: int


def sine_figures(codes, cycles, n_bits=10):
    """SNDR (dB), ENOB (bits) and SFDR (dB) of a coherent record of output codes, no window.

    The carrier is bin `cycles` of the one-sided power spectrum, and noise plus distortion is
    every other bin from 1 to n/2, DC left out. ENOB = (SNDR - 1.76)/6.02, and SFDR is the
    carrier over the largest other bin. The record length must be a power of two and
    `cycles` coprime with it. Codes may be real-valued (a reference record) but must lie
    in 0..2^N-1.
    """
    n_bits = _check_bits(n_bits)
    c = _check_codes(codes, n_bits, "codes")
    n = _check_length(c.size)
    if int(cycles) != cycles or not 1 <= cycles < n // 2:
        raise ValueError(f"cycles must be an integer in 1..{n // 2 - 1}, got {cycles}")
    cycles = int(cycles)
    if gcd(cycles, n) != 1:
        raise ValueError(f"{cycles} cycles share a factor with {n} samples: not coherent")
    power = np.abs(np.fft.rfft(c)) ** 2
    power[1:-1] *= 2.0          # one-sided, the Nyquist bin once
    signal = power[cycles]
    other = np.delete(power[1:], cycles - 1)
    with np.errstate(divide="ignore"):
        sndr = 10 * np.log10(signal / other.sum())
        sfdr = 10 * np.log10(signal / other.max())
    return SineFigures(float(sndr), float((sndr - 1.76) / 6.02), float(sfdr), cycles)
