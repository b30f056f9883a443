# ============================================================================
# test_measure_population.py -- yield, percentile and worst over dies
# ============================================================================

import numpy
import pytest

from measure.population import die_linearity, low_percentile, worst_low, yield_percent
from measure.spectrum import sndr_db
from measure.transitions import ideal_transitions

LSB = 0.05


# ---------------------------------------------------------------- die linearity
def test_ideal_die_passes_with_zero_error():
    result = die_linearity(ideal_transitions(LSB, 16))
    assert result.passed
    assert result.worst_dnl == pytest.approx(0.0, abs=1e-12)
    assert result.worst_inl == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("shift_lsb, passed", [(0.4, True), (-0.4, True), (0.6, False), (-0.6, False)])
def test_one_transition_moved(shift_lsb, passed):
    # T8 moved alone: INL of shift, DNL of shift on both neighbouring codes
    transitions = ideal_transitions(LSB, 16)
    transitions[7] += shift_lsb * LSB
    result = die_linearity(transitions)
    assert result.passed is passed
    assert result.worst_inl == pytest.approx(abs(shift_lsb), abs=1e-9)
    assert result.worst_dnl == pytest.approx(abs(shift_lsb), abs=1e-9)


def test_dnl_alone_fails_a_die():
    # T8 and T9 pulled apart by 0.3 LSB each: INL 0.3, DNL 0.6
    transitions = ideal_transitions(LSB, 16)
    transitions[7] -= 0.3 * LSB
    transitions[8] += 0.3 * LSB
    result = die_linearity(transitions)
    assert not result.passed
    assert result.worst_inl == pytest.approx(0.3, abs=1e-9)
    assert result.worst_dnl == pytest.approx(0.6, abs=1e-9)


def test_gain_error_counts_in_inl():
    # a 10% wide transfer puts T1 and T15 0.7 LSB from their ideal places
    result = die_linearity(ideal_transitions(LSB, 16) * 1.1)
    assert not result.passed
    assert result.worst_inl == pytest.approx(0.7, abs=1e-9)
    assert result.worst_dnl == pytest.approx(0.1, abs=1e-9)


def test_missing_transition_fails_the_die():
    transitions = ideal_transitions(LSB, 16)
    transitions[3] = numpy.nan
    result = die_linearity(transitions)
    assert not result.passed
    assert result.worst_dnl == numpy.inf


@pytest.mark.parametrize("transitions, limit, match", [
    (None, 0.5, "at least two"),
    (["a", "b"], 0.5, "not numeric"),
    ([0.1], 0.5, "at least two"),
    ([0.1, numpy.inf], 0.5, "infinity"),
    (ideal_transitions(LSB, 16), 0.0, "limit"),
    (ideal_transitions(LSB, 16), -0.5, "limit"),
])
def test_die_linearity_bad_input_fails(transitions, limit, match):
    with pytest.raises(ValueError, match=match):
        die_linearity(transitions, LSB, limit)


# ---------------------------------------------------------------- yield
@pytest.mark.parametrize("passed, expected", [
    ([1, 1, 0, 1], 75.0),
    ([True] * 990 + [False] * 10, 99.0),
    ([False] * 990 + [True] * 10, 1.0),
    ([0, 0], 0.0),
    ([1], 100.0),
])
def test_yield_counts_passing_dies(passed, expected):
    assert yield_percent(passed) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("passed, match", [
    (None, "missing"),
    ([], "at least 1"),
    ([1, 2, 0], "0 or 1"),
    ([1, -1], "0 or 1"),
    ([1, numpy.nan], "NaN"),
    ("garbled", "not numeric"),
])
def test_yield_bad_input_fails(passed, match):
    with pytest.raises(ValueError, match=match):
        yield_percent(passed)


# ---------------------------------------------------------------- percentile and worst
def test_first_percentile_of_a_known_population():
    # 1..1000: the 1st percentile lies 0.99 of the way from the 10th to the 11th
    values = numpy.arange(1.0, 1001.0)
    assert low_percentile(values, 1) == pytest.approx(10.99, abs=1e-9)
    shuffled = numpy.random.default_rng(3).permutation(values)
    assert low_percentile(shuffled, 1) == pytest.approx(10.99, abs=1e-9)
    assert low_percentile(values * 2, 1) == pytest.approx(21.98, abs=1e-9)
    assert low_percentile(-values, 1) == pytest.approx(-990.01, abs=1e-9)


def test_percentile_of_dies_from_known_sndr():
    # Dies are a coherent sine plus white noise of known sigma, so each
    # die's SNDR is 10 log10(A^2 / 2 / sigma^2) to about 0.1 dB.
    length, cycles, amplitude = 4096, 1021, 0.4
    angle = 2 * numpy.pi * cycles * numpy.arange(length) / length
    sigmas = numpy.append(numpy.linspace(0.005, 0.02, 99), 0.05)
    random = numpy.random.default_rng(11)
    sndr = [sndr_db(amplitude * numpy.sin(angle) + random.normal(0, sigma, length), cycles)
            for sigma in sigmas]
    expected = 10 * numpy.log10(amplitude ** 2 / 2 / sigmas ** 2)
    assert numpy.max(numpy.abs(numpy.array(sndr) - expected)) < 0.2
    # the lowest die is the noisiest one, 8 dB below the next, and the 1st
    # percentile of 100 dies lies between the lowest two
    index, worst = worst_low(sndr)
    assert index == 99
    assert worst == pytest.approx(expected[-1], abs=0.2)
    assert expected[-1] - 0.2 < low_percentile(sndr, 1) < expected[-2] + 0.2


@pytest.mark.parametrize("values, index, value", [
    ([3.0, 1.0, 2.0], 1, 1.0),
    ([2.0, 1.0, 3.0], 1, 1.0),
    ([1.0, 5.0], 0, 1.0),
    ([5.0, 1.0], 1, 1.0),
    ([-2.0, 2.0], 0, -2.0),
    ([2.0, -2.0], 1, -2.0),
    ([4.0, 4.0], 0, 4.0),
])
def test_worst_low_in_both_orders(values, index, value):
    assert worst_low(values) == (index, value)


@pytest.mark.parametrize("function, arguments, match", [
    (low_percentile, (None, 1), "missing"),
    (low_percentile, ([], 1), "at least 1"),
    (low_percentile, ([1.0, numpy.nan], 1), "NaN"),
    (low_percentile, ([1.0, 2.0], 101), "percent"),
    (low_percentile, ([1.0, 2.0], -1), "percent"),
    (low_percentile, ([1.0, 2.0], numpy.nan), "percent"),
    (worst_low, (["x", "y"],), "not numeric"),
    (worst_low, ([],), "at least 1"),
])
def test_population_bad_input_fails(function, arguments, match):
    with pytest.raises(ValueError, match=match):
        function(*arguments)
