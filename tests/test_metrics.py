"""Static and dynamic converter figures of walledcap.sar.metrics on synthetic converters."""

import numpy as np
import pytest

from walledcap.sar.metrics import (coherent_input, dnl_inl, sine_figures, transitions,
                                   transitions_vec, worst_abs)

LO, HI = -1.0, 1.0  # differential input range, V


def quantiser(n_bits):
    """Ideal N-bit converter on [LO, HI], code = floor((x - LO)/lsb) clipped to 0..2^N-1."""
    lsb = (HI - LO) / 2**n_bits
    return lambda x: np.clip(np.floor((np.asarray(x) - LO) / lsb), 0, 2**n_bits - 1).astype(int)


def test_ideal_quantiser_dnl_inl_zero():
    """The ideal quantiser has its transitions at LO + k*lsb by construction, so DNL = INL = 0."""
    T = transitions_vec(quantiser(10), LO, HI, 10)
    dnl, inl, lsb = dnl_inl(T, 10)
    assert lsb == pytest.approx(2.0 / 1024, rel=1e-9)
    assert np.max(np.abs(dnl)) < 1e-6 and np.max(np.abs(inl)) < 1e-6


def test_scalar_transitions_match_vector():
    """transitions() wraps transitions_vec() and finds the same levels LO + k*lsb for an 8-bit quantiser."""
    q = quantiser(8)
    T = transitions(lambda x: int(q(x)), LO, HI, 8)
    assert np.array_equal(T, transitions_vec(q, LO, HI, 8))
    assert np.allclose(T, LO + np.arange(1, 256) * 2.0 / 256, atol=1e-12)


def test_missing_code_zero_width():
    """A converter that skips code 100 (jumps 99 -> 101). The bisections of 'code >= 100' and
    'code >= 101' see the same predicate, so bin 100 has zero width and DNL -1."""
    q = quantiser(8)
    T = transitions_vec(lambda x: np.where(q(x) == 100, 101, q(x)), LO, HI, 8)
    assert T[99] == T[100]
    assert dnl_inl(T, 8)[0][99] == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("n_bits", [10, 8])
def test_ideal_quantiser_sndr(n_bits):
    """A full-scale sine into the ideal quantiser gives SNDR = 6.02 N + 1.76 dB (noise lsb^2/12)."""
    plan = coherent_input(4096, n_bits, 0.1)
    codes = quantiser(n_bits)(np.sin(plan.phase_rad))
    figures = sine_figures(codes, plan.cycles, n_bits)
    assert figures.sndr_db == pytest.approx(6.02 * n_bits + 1.76, abs=0.1)
    assert figures.enob_bits == pytest.approx(n_bits, abs=0.1 / 6.02)


def test_widened_code_dnl_inl():
    """Code 300 widened 0.5 LSB and code 301 narrowed 0.5 LSB (T[300] moved up). By hand
    DNL(300) = +0.5 and DNL(301) = -0.5, INL at the moved transition (T[300]-T[0])/lsb - 300
    = 300.5 - 300 = +0.5 and zero at every other one, with endpoints and lsb unchanged."""
    lsb = 2.0 / 1024
    T = LO + np.arange(1, 1024) * lsb
    T[300] += 0.5 * lsb
    dnl, inl, fit_lsb = dnl_inl(T, 10)
    assert fit_lsb == pytest.approx(lsb, rel=1e-12)
    assert dnl[299] == pytest.approx(0.5) and dnl[300] == pytest.approx(-0.5)
    assert np.max(np.abs(np.delete(dnl, [299, 300]))) < 1e-9
    assert inl[300] == pytest.approx(0.5) and np.max(np.abs(np.delete(inl, 300))) < 1e-9


@pytest.mark.parametrize("quantise", [False, True])
def test_third_harmonic_sfdr(quantise):
    """A sine plus a 3rd harmonic at -70 dBc (amplitude ratio 10^(-70/20)) gives SFDR = 70.0 dB,
    as a real record and quantised at 16 bits (quantisation noise near -98 dBc)."""
    plan = coherent_input(4096, 16, 0.05)
    amplitude = 30000.0
    codes = (32767.5 + amplitude * np.sin(plan.phase_rad)
             + amplitude * 10 ** (-70 / 20) * np.sin(3 * plan.phase_rad))
    if quantise:
        codes = np.round(codes)
    assert sine_figures(codes, plan.cycles, 16).sfdr_db == pytest.approx(70.0, abs=0.1)


@pytest.mark.parametrize("values, expected", [
    ([0.3, -0.7], (-0.7, 1)),
    ([-0.7, 0.3], (-0.7, 0)),
    ([0.2, 0.9, -0.4], (0.9, 1)),
    ([-0.2, -0.9, 0.4], (-0.9, 1)),
])
def test_worst_abs(values, expected):
    """worst_abs returns the entry of largest magnitude with its sign and index (read off)."""
    assert worst_abs(values) == expected


def test_coherent_input_prime_cycles():
    """coherent_input takes 409, the prime nearest 0.1 * 4096 = 409.6, and phases 2*pi*409*n/4096 rad."""
    plan = coherent_input(4096, 10, 0.1, fs_hz=1e6)
    assert plan.cycles == 409
    assert plan.f_in_hz == pytest.approx(409e6 / 4096)
    assert plan.phase_rad[1] == pytest.approx(2 * np.pi * 409 / 4096)
    assert len(np.unique(np.round(plan.phase_rad, 12))) == 4096


ideal_T = LO + np.arange(1, 1024) * 2.0 / 1024
ok_codes = quantiser(10)(np.sin(coherent_input(4096, 10, 0.1).phase_rad))


@pytest.mark.parametrize("call", [
    lambda: dnl_inl([], 10),
    lambda: dnl_inl(np.where(np.arange(1023) == 5, np.nan, ideal_T), 10),
    lambda: dnl_inl(ideal_T[:-1], 10),
    lambda: dnl_inl(ideal_T, 8),
    lambda: dnl_inl(ideal_T[::-1], 10),
    lambda: worst_abs([]),
    lambda: worst_abs([0.1, np.nan]),
    lambda: sine_figures([], 409, 10),
    lambda: sine_figures(np.where(np.arange(4096) == 7, np.nan, ok_codes), 409, 10),
    lambda: sine_figures(ok_codes - 1, 409, 10),
    lambda: sine_figures(ok_codes + 1, 409, 10),
    lambda: sine_figures(ok_codes, 410, 10),
    lambda: sine_figures(ok_codes[:4095], 409, 10),
    lambda: coherent_input(4095, 10, 0.1),
    lambda: transitions_vec(lambda x: 2 * quantiser(10)(x), LO, HI, 10),
    lambda: transitions_vec(lambda x: np.full(x.shape, np.nan), LO, HI, 10),
    lambda: transitions(lambda x: 0, HI, LO, 10),
], ids=["T empty", "T NaN", "T short", "T wrong N", "T falling", "worst empty", "worst NaN",
        "codes empty", "codes NaN", "codes below 0", "codes above top", "not coherent",
        "length 4095", "plan length 4095", "convert above top", "convert NaN", "lo > hi"])
def test_garbled_input_refused(call):
    """Each garbled input (empty, NaN, wrong length, codes out of range, not coherent, not a
    power of two) raises ValueError."""
    with pytest.raises(ValueError):
        call()


def test_coherence_just_past():
    """In 4096 samples 66 cycles share the factor 2 and are refused while 67 (prime) pass, and
    4095 samples are refused where 4096 pass."""
    def record(cycles, length):
        return 511.5 + 500 * np.sin(2 * np.pi * cycles * np.arange(length) / 4096)

    with pytest.raises(ValueError, match="coherent"):
        sine_figures(record(66, 4096), 66, 10)
    assert sine_figures(record(67, 4096), 67, 10).sndr_db > 200
    with pytest.raises(ValueError, match="power of two"):
        sine_figures(record(67, 4095), 67, 10)
