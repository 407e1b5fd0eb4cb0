"""The 2.5-bit/cycle study: thresholds from the schedule, truth and correction tables, the
behavioural loop and its tolerance (architecture, sections 6.2, 8.1 to 8.4)."""

from fractions import Fraction as F

import numpy as np
import pytest

from walledcap.sar import correction, loop, metrics, schedule, thresholds, tolerance

VREF = 2.0
LSB = VREF / 512          # V on d


# Thresholds ---------------------------------------------------------------------------------

def test_lifted_levels_come_out_of_the_weights():
    """Lifted levels 1/2, 3/4, 7/8 vref (cycle 1) and 7/16, 1/2, 9/16 vref (cycle 2): the
    2.5-bit/cycle paper, section "Input Level Lifting Technique"."""
    assert thresholds.levels(1) == [F(1, 2), F(3, 4), F(7, 8)]
    assert thresholds.levels(2) == [F(7, 16), F(1, 2), F(9, 16)]


def test_unlifted_levels_and_d_thresholds():
    """Unlifted 7/16, 11/16, 13/16 and 27/64, 31/64, 35/64 vref; d thresholds +-1/8, 3/8, 5/8
    and +-1/32, 3/32, 5/32 vref (architecture, section 8.1)."""
    assert thresholds.unlifted_levels(1) == [F(7, 16), F(11, 16), F(13, 16)]
    assert thresholds.unlifted_levels(2) == [F(27, 64), F(31, 64), F(35, 64)]
    assert thresholds.d_thresholds(1) == [F(s * k, 8) for s, k in ((-1, 5), (-1, 3), (-1, 1), (1, 1), (1, 3), (1, 5))]
    assert thresholds.d_thresholds(2) == [F(s * k, 32) for s, k in ((-1, 5), (-1, 3), (-1, 1), (1, 1), (1, 3), (1, 5))]


def test_levels_follow_the_weights_not_a_list():
    """Scaling every group by 3 leaves the fractions; a lift group of the wrong size is refused."""
    tripled = {g: 3 * u for g, u in schedule.UNITS.items()}
    assert thresholds.levels(1, tripled) == thresholds.levels(1)
    wrong_lift = dict(schedule.UNITS, C3b=8)
    with pytest.raises(ValueError, match="not half the smallest threshold"):
        thresholds.levels(1, wrong_lift)


def test_a_cycle_that_is_not_coarse_is_refused():
    with pytest.raises(ValueError, match="not a coarse cycle"):
        thresholds.levels(3)


# Truth and correction tables ------------------------------------------------------------------

@pytest.mark.parametrize("cycle", [1, 2])
def test_truth_table_has_seven_cells(cycle):
    """An ideal comparison reaches 7 of the 16 cells, one a region, steps -3..3 (Fig. 6)."""
    truth = correction.truth_table(cycle)
    assert len(truth) == 7
    assert sorted(truth.values()) == list(range(-3, 4))


@pytest.mark.parametrize("cycle", [1, 2])
def test_correction_table_exhaustive(cycle):
    """Every entry of the correction table equals the one derived from the thresholds."""
    derived = correction.derive_table(cycle)
    wrong = [f"correction entry cycle {cycle}, p = {p}, n = {n}: table q = {correction.TABLE[cycle][p][n]}, "
             f"derived q = {derived[p][n]}"
             for p in range(4) for n in range(4) if correction.TABLE[cycle][p][n] != derived[p][n]]
    assert not wrong, "\n".join(wrong)


@pytest.mark.parametrize("cycle", [1, 2])
def test_table_keeps_the_truth_table(cycle):
    """On every cell an ideal comparison reaches, the table takes the truth table's step."""
    for (p, n), q in correction.truth_table(cycle).items():
        assert correction.TABLE[cycle][p][n] == q, (cycle, p, n)


def test_exact_table_tolerance():
    """Common-error tolerance of the table, exact: vref/16 in cycle 1; in cycle 2 vref/64 over
    its whole input range (+-vref/4) and 5 vref/64 with the input inside +-vref/8 (the
    2.5-bit/cycle paper's figure, section "Digital Code Error Correction")."""
    assert correction.table_tolerance(1) == F(1, 16)
    assert correction.table_tolerance(2) == F(1, 64)
    saved = correction.input_range
    try:
        correction.input_range = lambda n: F(1, 8) if n == 2 else saved(n)
        assert correction.table_tolerance(2) == F(5, 64)
    finally:
        correction.input_range = saved


# The loop -----------------------------------------------------------------------------------

def test_ideal_loop_gives_every_code():
    """Nominal weights, no parasitic, no offset or noise: every code of a ramp of 8 points a code
    and every code edge equals the ideal code."""
    d = np.concatenate([((np.arange(8192) + 0.5) / 8 - 512) * LSB, np.arange(-512, 513) * LSB])
    assert np.array_equal(loop.Converter().convert_d(d), loop.ideal_code(d))


def test_c2_missing_unit_dnl_by_hand():
    """C2a one unit short on the p side: C2's step on d is 512 x 63/511 + 64 = 127.12 LSB,
    0.877 LSB (1 - 63/511, by hand) short of 128, so code 576 (the first code above the
    cycle-1 threshold at +vref/8, where C2 starts to switch) is 0.88 LSB narrow; within 0.05."""
    units = dict(schedule.UNITS, C2a=63)
    conv = loop.Converter(units_p=units)
    t = metrics.transitions_vec(lambda x: conv.convert_d(x), -1.02 * VREF, 1.02 * VREF)
    dnl, _, _ = metrics.dnl_inl(t)
    assert abs(-dnl[575] - (1 - 63 / 511)) < 0.05, dnl[575]


def test_ideal_loop_enob_is_the_quantiser_figure():
    """Noise off, a full-scale coherent sine: SNDR within 0.1 dB of 6.02 x 10 + 1.76 dB."""
    n = 4096
    sig = metrics.coherent_input(n, 10, fraction=0.1)
    d = 0.999 * VREF * np.sin(2 * np.pi * sig.cycles * np.arange(n) / n)
    fig = metrics.sine_figures(loop.Converter().convert_d(d), sig.cycles, 10)
    assert abs(fig.sndr_db - (6.02 * 10 + 1.76)) < 0.1


def test_noise_is_seeded():
    """The same seed gives the same codes; another seed others."""
    conv = loop.Converter(noise_rms=1e-3)
    d = np.linspace(-1.9, 1.9, 2000)
    a = conv.convert_d(d, rng=np.random.default_rng(7))
    b = conv.convert_d(d, rng=np.random.default_rng(7))
    c = conv.convert_d(d, rng=np.random.default_rng(8))
    assert np.array_equal(a, b) and not np.array_equal(a, c)


def test_top_plate_parasitic_scales_the_steps():
    """alpha = 512 / (512 + c_top): c_top = 512 x (1/0.97 - 1) gives 0.97, and the full scale
    shrinks to 0.97 vref: an input of 0.975 vref is already the top code."""
    ct = tolerance.c_top_for(0.97)
    conv = loop.Converter(c_top_p=ct, c_top_n=ct)
    assert conv.alpha("p") == pytest.approx(0.97)
    assert conv.convert_d(np.array([0.975 * VREF]))[0] == 1023
    assert conv.convert_d(np.array([0.95 * VREF]))[0] < 1023


@pytest.mark.parametrize("kwargs, message", [
    ({"units_p": {"C1a": 128}}, "groups missing"),
    ({"units_n": dict(schedule.UNITS, C9=float("nan"))}, "positive, finite"),
    ({"units_p": dict(schedule.UNITS, C9=0)}, "positive, finite"),
    ({"offsets": np.zeros(6)}, "7 finite values"),
    ({"offsets": np.array([0, 0, 0, 0, 0, 0, np.nan])}, "7 finite values"),
    ({"c_top_p": -1.0}, "not a valid value"),
    ({"errors": {3: 0.01}}, "not a coarse cycle"),
])
def test_garbled_converter_is_refused(kwargs, message):
    with pytest.raises(ValueError, match=message):
        loop.Converter(**kwargs)


def test_garbled_inputs_are_refused():
    conv = loop.Converter()
    with pytest.raises(ValueError, match="finite"):
        conv.convert_d(np.array([0.1, np.nan]))
    with pytest.raises(ValueError, match="not empty"):
        conv.convert_d(np.array([]))
    with pytest.raises(ValueError, match="seeded"):
        loop.Converter(noise_rms=1e-3).convert_d(np.array([0.1]))


# Tolerance ----------------------------------------------------------------------------------

def test_cycle2_tolerance_matches_the_exact_figure():
    """The bench figure (common error on the six cycle-2 comparisons, cycle 1 ideal, whole ramp)
    equals the exact table tolerance, vref/64 = 31.25 mV, within the ramp's spacing (0.1 mV)."""
    assert tolerance.cycle2_mv() == pytest.approx(float(correction.table_tolerance(2)) * VREF * 1e3, abs=0.1)


def test_widened_tolerance_inside_the_ideal_residue():
    """With |d| <= 7/8 vref every cycle-2 input lies inside +-vref/8 and the positive common
    error tolerated is 5 vref/64 = 156.25 mV, the exact figure; one comparator alone still
    gets only vref/64 (no widening for independent offsets)."""
    assert tolerance.largest("common", (2,), +1, span=0.875) * 1e3 == pytest.approx(156.25, abs=0.1)
    assert tolerance.largest("p1", (2,), +1) * 1e3 == pytest.approx(31.25, abs=0.1)


def test_tolerance_just_past_the_limit_fails():
    """1 mV past vref/64 in cycle 2 changes a code of the whole ramp; 1 mV below does not."""
    d = tolerance.ramp()
    ref = loop.Converter().convert_d(d)
    assert tolerance.tolerated("common", (2,), 0.03025, d, ref)
    assert not tolerance.tolerated("common", (2,), 0.03225, d, ref)


def test_tolerance_refuses_garbled_requests():
    with pytest.raises(ValueError):
        tolerance.largest("q7", (2,), +1)
    with pytest.raises(ValueError):
        tolerance.c_top_for(0.0)
    with pytest.raises(ValueError):
        tolerance.ramp(span=1.5)
