"""The 2.5-bit/cycle study: thresholds, correction table, behavioural loop and tolerance."""

from fractions import Fraction

import numpy as np
import pytest

from walledcap.sar import correction, loop, schedule, study, thresholds, tolerance

VREF = 2.0
LSB = VREF / 512          # V on d


# thresholds

def test_lifted_levels_come_out_of_the_weights():
    """Lifted levels 1/2, 3/4, 7/8 vref (cycle 1) and 7/16, 1/2, 9/16 vref (cycle 2): the
    2.5-bit/cycle paper, section "Input Level Lifting Technique"."""
    assert thresholds.levels(1) == [Fraction(1, 2), Fraction(3, 4), Fraction(7, 8)]
    assert thresholds.levels(2) == [Fraction(7, 16), Fraction(1, 2), Fraction(9, 16)]


def test_unlifted_levels_and_d_thresholds():
    """Unlifted 7/16, 11/16, 13/16 and 27/64, 31/64, 35/64 vref; d thresholds +-1/8, 3/8, 5/8
    and +-1/32, 3/32, 5/32 vref."""
    assert thresholds.unlifted_levels(1) == [Fraction(7, 16), Fraction(11, 16), Fraction(13, 16)]
    assert thresholds.unlifted_levels(2) == [Fraction(27, 64), Fraction(31, 64), Fraction(35, 64)]
    assert thresholds.d_thresholds(1) == [Fraction(sign * count, 8) for sign, count in ((-1, 5), (-1, 3), (-1, 1), (1, 1), (1, 3), (1, 5))]
    assert thresholds.d_thresholds(2) == [Fraction(sign * count, 32) for sign, count in ((-1, 5), (-1, 3), (-1, 1), (1, 1), (1, 3), (1, 5))]


def test_levels_follow_the_weights_not_a_list():
    """Scaling every group by 3 leaves the fractions; a lift group of the wrong size is refused."""
    tripled = {group: 3 * units for group, units in schedule.UNITS.items()}
    assert thresholds.levels(1, tripled) == thresholds.levels(1)
    wrong_lift = dict(schedule.UNITS, C3b=8)
    with pytest.raises(ValueError, match="not half the smallest threshold"):
        thresholds.levels(1, wrong_lift)


def test_a_cycle_that_is_not_coarse_is_refused():
    with pytest.raises(ValueError, match="not a coarse cycle"):
        thresholds.levels(3)


# truth and correction tables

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
    assert correction.table_tolerance(1) == Fraction(1, 16)
    assert correction.table_tolerance(2) == Fraction(1, 64)
    saved = correction.input_range
    try:
        correction.input_range = lambda number: Fraction(1, 8) if number == 2 else saved(number)
        assert correction.table_tolerance(2) == Fraction(5, 64)
    finally:
        correction.input_range = saved


# the loop

def test_ideal_loop_gives_every_code():
    """Nominal weights, no parasitic, no offset or noise: every input of a ramp of 8 points a
    code and every code edge gets the ideal code."""
    assert study.ideal_loop_misses() == (0, 8192 + 1025)


def test_c2_missing_unit_dnl():
    """C2a one unit short on the p side. By hand C2's step on d is 512 x 63/511 + 64 = 127.12 LSB,
    1 - 63/511 = 0.877 LSB short, so code 576 (where C2 starts to switch) is narrow by about that.
    The endpoint fit also stretches the other groups by 512/511, and the largest DNL is +1.018 LSB
    at code 704, the figure of Design review of the plan, finding 16, from unit counts."""
    at_576, worst, code = study.c2_fault_dnl()
    assert abs(-at_576 - (1 - 63 / 511)) < 0.05, at_576
    assert worst == pytest.approx(1.018, abs=0.002)
    assert code == 704


def test_ideal_loop_enob_is_the_quantiser_figure():
    """Noise off, a full-scale coherent sine: SNDR within 0.1 dB of 6.02 x 10 + 1.76 dB."""
    assert study.loop_sndr_db() == pytest.approx(6.02 * 10 + 1.76, abs=0.1)


def test_hand_checks_of_the_metrics():
    """The ideal quantiser's SNDR and a -70 dBc 3rd harmonic's SFDR, as the study prints them."""
    assert study.quantiser_sndr_db() == pytest.approx(6.02 * 10 + 1.76, abs=0.1)
    for quantise in (False, True):
        assert study.harmonic_sfdr_db(quantise) == pytest.approx(70.0, abs=0.1)


def test_noise_is_seeded():
    """The same seed gives the same codes; another seed others."""
    converter = loop.Converter(noise_rms=1e-3)
    d = np.linspace(-1.9, 1.9, 2000)
    first = converter.convert_d(d, rng=np.random.default_rng(7))
    again = converter.convert_d(d, rng=np.random.default_rng(7))
    other = converter.convert_d(d, rng=np.random.default_rng(8))
    assert np.array_equal(first, again) and not np.array_equal(first, other)


def test_top_plate_parasitic_scales_the_steps():
    """alpha = 512 / (512 + c_top): c_top = 512 x (1/0.97 - 1) gives 0.97, and the full scale
    shrinks to 0.97 vref: an input of 0.975 vref is already the top code."""
    c_top = tolerance.c_top_for(0.97)
    converter = loop.Converter(c_top_p=c_top, c_top_n=c_top)
    assert converter.alpha("p") == pytest.approx(0.97)
    assert converter.convert_d(np.array([0.975 * VREF]))[0] == 1023
    assert converter.convert_d(np.array([0.95 * VREF]))[0] < 1023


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
    converter = loop.Converter()
    with pytest.raises(ValueError, match="finite"):
        converter.convert_d(np.array([0.1, np.nan]))
    with pytest.raises(ValueError, match="not empty"):
        converter.convert_d(np.array([]))
    with pytest.raises(ValueError, match="seeded"):
        loop.Converter(noise_rms=1e-3).convert_d(np.array([0.1]))


# tolerance

def test_cycle2_tolerance_matches_the_exact_figure():
    """The bench figure (common error on the six cycle-2 comparisons, cycle 1 ideal, whole ramp)
    equals the exact table tolerance, vref/64 = 31.25 mV, within the ramp's spacing (0.1 mV).
    The positive sign is the weaker one here, 31.31 mV against 93.81 mV negative."""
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
    reference = loop.Converter().convert_d(d)
    assert tolerance.tolerated("common", (2,), 0.03025, d, reference)
    assert not tolerance.tolerated("common", (2,), 0.03225, d, reference)


def test_weaker_sign_is_taken_in_either_order(monkeypatch):
    """The figure is the smaller of the two signs' tolerances, whichever sign it is."""
    for pair in ((5.0, 3.0), (3.0, 5.0)):
        monkeypatch.setattr(tolerance, "both_signs", lambda *args, pair=pair, **options: pair)
        assert tolerance.smaller_sign_mv("common", (2,)) == 3.0
        assert tolerance.cycle2_mv() == 3.0


def test_negative_sign_weaker_at_alpha_097():
    """Cycle 1 at alpha = 0.97 tolerates 121.31 mV positive and 98.81 mV negative (the study's
    table; Design review of the plan, finding 1, gives 99 mV), so the negative figure is taken."""
    assert tolerance.smaller_sign_mv("common", (1,), 0.97) == pytest.approx(98.81, abs=0.1)


def test_tolerance_refuses_garbled_requests():
    with pytest.raises(ValueError):
        tolerance.largest("q7", (2,), +1)
    with pytest.raises(ValueError):
        tolerance.c_top_for(0.0)
    with pytest.raises(ValueError):
        tolerance.ramp(span=1.5)
