# ============================================================================
# test_measure_comparator.py -- comparator threshold, offset and worst offset
# ============================================================================

import numpy
import pytest

from measure import comparator_offset, comparator_threshold, worst_offset


def uneven_ramp(threshold, below=0.2e-3, above=0.6e-3):
    """Ramp with fine steps round `threshold`, coarse ones elsewhere."""
    coarse = numpy.concatenate((numpy.arange(-0.1, threshold - 2e-3, 3.1e-3),
                                numpy.arange(threshold + 2e-3, 0.1, 4.7e-3)))
    fine = numpy.array([threshold - below - 1e-3, threshold - below,
                        threshold + above, threshold + above + 1e-3])
    return numpy.sort(numpy.concatenate((coarse, fine)))


def test_ramp_threshold_is_bracket_midpoint():
    threshold = 0.0123
    levels = uneven_ramp(threshold)
    decisions = (levels > threshold).astype(int)
    # Midpoint of -0.2 mV and +0.6 mV; either edge alone is 0.4 mV away.
    assert comparator_threshold(levels, decisions) == pytest.approx(threshold + 0.2e-3, abs=1e-12)


def test_sine_threshold_is_bracket_midpoint():
    threshold = -0.0071
    phases = numpy.random.default_rng(8).uniform(0, 2 * numpy.pi, 2000)
    levels = 0.1 * numpy.sin(phases)
    decisions = (levels > threshold).astype(int)
    lower, upper = levels[levels <= threshold].max(), levels[levels > threshold].min()
    assert comparator_threshold(levels, decisions) == pytest.approx(0.5 * (lower + upper), abs=1e-15)
    assert comparator_threshold(levels, decisions) == pytest.approx(threshold, abs=0.5e-3)


def test_offset_sign():
    for threshold, nominal in ((0.003, 0.0), (-0.005, 0.0), (0.047, 0.05), (0.055, 0.05)):
        levels = uneven_ramp(threshold)
        offset = comparator_offset(levels, (levels > threshold).astype(int), nominal)
        assert offset == pytest.approx(threshold - nominal + 0.2e-3, abs=1e-12)


@pytest.mark.parametrize("offsets, index, value", [
    ([3.0, -5.0], 1, -5.0),
    ([-5.0, 3.0], 0, -5.0),
    ([5.0, -3.0], 0, 5.0),
    ([-3.0, 5.0], 1, 5.0),
    ([1.0, -2.0, 4.0, -3.0], 2, 4.0),
])
def test_worst_offset_both_orders(offsets, index, value):
    worst = worst_offset(offsets)
    assert worst.index == index
    assert worst.offset == value


def test_worst_of_measured_comparators():
    nominals = numpy.array([-0.05, 0.0, 0.05, 0.1])
    true_offsets = numpy.array([0.003, -0.005, 0.001, -0.002])
    offsets = []
    for nominal, true_offset in zip(nominals, true_offsets):
        threshold = nominal + true_offset
        levels = uneven_ramp(threshold)
        offsets.append(comparator_offset(levels, (levels > threshold).astype(int), nominal))
    worst = worst_offset(offsets)
    assert worst.index == 1
    assert worst.offset == pytest.approx(-0.005 + 0.2e-3, abs=1e-12)


@pytest.mark.parametrize("levels, decisions, match", [
    (None, [0, 1], "levels: missing"),
    ([], [], "0 samples"),
    ([0.0, numpy.nan], [0, 1], "NaN"),
    ([0.0, 0.1], [0, 2], "outside"),
    ([0.0, 0.1], [0, 0.5], "not integers"),
    ([0.0, 0.1, 0.2], [0, 1], "lengths differ"),
    ([0.0, 0.1, 0.2], [0, 0, 0], "never 1"),
    ([0.0, 0.1, 0.2], [1, 0, 0], "lowest input"),
])
def test_bad_input_fails(levels, decisions, match):
    with pytest.raises(ValueError, match=match):
        comparator_threshold(levels, decisions)


def test_bad_offsets_fail():
    with pytest.raises(ValueError):
        worst_offset([])
    with pytest.raises(ValueError):
        worst_offset([1.0, numpy.nan])
    with pytest.raises(ValueError):
        comparator_offset([0.0, 0.1], [0, 1], numpy.nan)
