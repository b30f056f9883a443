# ============================================================================
# test_measure_codes.py -- missing, out-of-order and differing codes
# ============================================================================

import numpy
import pytest

from measure import check_codes, count_differing_codes, count_missing_codes, ideal_transitions, quantize


def uneven_ramp():
    """Ramp over full scale with fine steps near transitions, coarse between."""
    fine = numpy.concatenate([t + numpy.arange(-5e-3, 5e-3, 1e-3) for t in ideal_transitions()])
    coarse = numpy.arange(-0.42, 0.42, 7.3e-3)
    return numpy.unique(numpy.concatenate([fine, coarse]))


def scrambled_sine(count=3000, seed=1):
    """Full-scale sine samples at random phases, unordered in input."""
    phases = numpy.random.default_rng(seed).uniform(0, 2 * numpy.pi, count)
    return 0.42 * numpy.sin(phases)


def test_ideal_ramp_has_none_missing():
    levels = uneven_ramp()
    codes = quantize(levels, ideal_transitions())
    report = check_codes(levels, codes)
    assert report.absent == () and report.out_of_order == () and report.missing == 0


def test_ideal_sine_has_none_missing():
    levels = scrambled_sine()
    assert count_missing_codes(levels, quantize(levels, ideal_transitions())) == 0


@pytest.mark.parametrize("levels", [uneven_ramp(), scrambled_sine()], ids=["ramp", "sine"])
def test_merged_transitions_give_absent_code(levels):
    transitions = ideal_transitions()
    transitions[5] = transitions[4]
    report = check_codes(levels, quantize(levels, transitions))
    assert report.absent == (5,)
    assert report.out_of_order == ()
    assert report.missing == 1


def test_short_ramp_gives_absent_end_codes():
    levels = numpy.linspace(-0.19, 0.19, 101)
    report = check_codes(levels, quantize(levels, ideal_transitions()))
    assert report.absent == (0, 1, 2, 3, 12, 13, 14, 15)
    assert report.missing == 8


def staircase(first_order):
    """Ramp whose codes first appear in the given order, four samples each."""
    codes = numpy.repeat(numpy.asarray(first_order), 4)
    return numpy.linspace(-0.4, 0.4, codes.size), codes


def test_swapped_pair_marks_both():
    order = list(range(16))
    order[2], order[3] = order[3], order[2]
    levels, codes = staircase(order)
    report = check_codes(levels, codes)
    assert report.absent == ()
    assert report.out_of_order == (2, 3)
    assert report.missing == 2


def test_early_code_marks_every_code_it_jumps():
    # One early 7 comes before 1..6, so all of 1..7 are out of order.
    levels, codes = staircase(list(range(16)))
    codes[1] = 7
    report = check_codes(levels, codes)
    assert report.out_of_order == (1, 2, 3, 4, 5, 6, 7)


def test_decreasing_converter_is_all_out_of_order():
    levels, codes = staircase(list(range(16)))
    report = check_codes(-levels, codes)
    assert report.out_of_order == tuple(range(16))


def test_absent_code_does_not_disorder_others():
    order = [0, 1, 2, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15]
    levels, codes = staircase(order)
    report = check_codes(levels, codes)
    assert report.absent == (3,) and report.out_of_order == ()


def test_equal_levels_keep_record_order():
    # A stable sort keeps 2 before 1 at the repeated level 0.1.
    levels = numpy.array([0.0, 0.1, 0.1, 0.2])
    codes = numpy.array([0, 2, 1, 3])
    assert check_codes(levels, codes, code_count=4).out_of_order == (1, 2)


def test_long_runs_of_equal_levels_keep_record_order():
    # Two levels in random record order, codes rising with time within each;
    # an unstable sort scrambles runs this long.
    levels = numpy.random.default_rng(10).integers(0, 2, 600) * 0.1
    codes = numpy.empty(600, dtype=int)
    for level, base in ((0.0, 0), (0.1, 8)):
        chosen = levels == level
        codes[chosen] = base + numpy.arange(numpy.count_nonzero(chosen)) * 8 // numpy.count_nonzero(chosen)
    assert check_codes(levels, codes).missing == 0


@pytest.mark.parametrize("levels, codes", [
    (None, [0, 1]),
    ([], []),
    ([0.0, numpy.nan], [0, 1]),
    ([0.0, 0.1], [0, 16]),
    ([0.0, 0.1], [0, -1]),
    ([0.0, 0.1], [0, 1.5]),
    ([0.0, 0.1, 0.2], [0, 1]),
    ([[0.0, 0.1]], [[0, 1]]),
    (["a", "b"], [0, 1]),
])
def test_bad_input_fails(levels, codes):
    with pytest.raises(ValueError):
        check_codes(levels, codes)


# ---------------------------------------------------------------- differing codes
def test_differing_codes_counted_in_both_orders():
    codes = numpy.array([0, 3, 7, 8, 15, 15])
    reference = numpy.array([0, 4, 7, 9, 15, 14])
    assert count_differing_codes(codes, reference) == 3
    assert count_differing_codes(reference, codes) == 3
    assert count_differing_codes(codes, codes) == 0


def test_differing_codes_read_ngspice_floats():
    assert count_differing_codes([1.0000001, 2.0], [1, 3]) == 1


@pytest.mark.parametrize("codes, reference", [
    (None, [0]),
    ([], []),
    ([0, numpy.nan], [0, 1]),
    ([0, 16], [0, 1]),
    ([0, 1.5], [0, 1]),
    ([0, 1, 2], [0, 1]),
])
def test_differing_codes_bad_input_fails(codes, reference):
    with pytest.raises(ValueError):
        count_differing_codes(codes, reference)
