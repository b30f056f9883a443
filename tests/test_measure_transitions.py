# ============================================================================
# test_measure_transitions.py -- code transitions on uneven ramps and sines
# ============================================================================

import numpy
import pytest

from measure import early_code_errors, find_transitions, ideal_transitions, quantize


def shifted_transitions(seed=2):
    """Ideal transitions moved by up to 20 mV, still ascending."""
    shifts = numpy.random.default_rng(seed).uniform(-0.02, 0.02, 15)
    return ideal_transitions() + shifts


def bracketed_ramp(transitions, seed=3):
    """Ramp with samples below and above each transition at unequal distances.

    Returns the levels and the expected measured transitions.
    """
    generator = numpy.random.default_rng(seed)
    below = generator.uniform(0.1e-3, 0.9e-3, transitions.size)
    above = generator.uniform(0.1e-3, 0.9e-3, transitions.size) + 0.4e-3
    fine = [transitions - below, transitions + above]
    coarse = []
    edges = numpy.concatenate(([-0.45], transitions, [0.45]))
    for low, high in zip(edges[:-1], edges[1:]):
        coarse.append(numpy.arange(low + 2e-3, high - 2e-3, 6.7e-3))
    levels = numpy.sort(numpy.concatenate(fine + coarse))
    return levels, transitions + 0.5 * (above - below)


def test_ramp_transitions_are_bracket_midpoints():
    transitions = shifted_transitions()
    levels, expected = bracketed_ramp(transitions)
    report = find_transitions(levels, quantize(levels, transitions))
    assert report.missing == ()
    numpy.testing.assert_allclose(report.levels, expected, rtol=0, atol=1e-12)
    assert numpy.all(numpy.abs(report.levels - transitions) <= report.half_widths)


def test_ramp_catches_a_swapped_edge():
    # Either bracket edge alone lies at least 0.3 mV from the midpoint.
    transitions = shifted_transitions()
    levels, expected = bracketed_ramp(transitions)
    report = find_transitions(levels, quantize(levels, transitions))
    upper_edge = numpy.array([levels[levels > transition].min() for transition in transitions])
    lower_edge = numpy.array([levels[levels <= transition].max() for transition in transitions])
    assert numpy.all(numpy.abs(report.levels - upper_edge) >= 0.3e-3 - 1e-12)
    assert numpy.all(numpy.abs(report.levels - lower_edge) >= 0.3e-3 - 1e-12)
    numpy.testing.assert_allclose(report.half_widths, 0.5 * (upper_edge - lower_edge), atol=1e-15)


def test_sine_transitions_are_bracket_midpoints():
    transitions = shifted_transitions()
    phases = numpy.random.default_rng(4).uniform(0, 2 * numpy.pi, 4000)
    levels = 0.45 * numpy.sin(phases)
    report = find_transitions(levels, quantize(levels, transitions))
    assert report.missing == ()
    for index, transition in enumerate(transitions):
        lower = levels[levels <= transition].max()
        upper = levels[levels > transition].min()
        assert report.levels[index] == pytest.approx(0.5 * (lower + upper), abs=1e-15)
    numpy.testing.assert_allclose(report.levels, transitions, rtol=0, atol=1e-3)


def test_wrong_sign_input_shows_all_missing():
    transitions = shifted_transitions()
    levels, _ = bracketed_ramp(transitions)
    report = find_transitions(-levels, quantize(levels, transitions))
    assert report.missing == tuple(range(1, 16))
    assert numpy.all(numpy.isnan(report.levels))


def test_short_ramp_reports_missing_ends():
    levels = numpy.linspace(-0.19, 0.19, 381)
    report = find_transitions(levels, quantize(levels, ideal_transitions()))
    assert report.missing == (1, 2, 3, 4, 12, 13, 14, 15)
    assert numpy.all(numpy.isnan(report.levels[[0, 1, 2, 3, 11, 12, 13, 14]]))
    error = numpy.abs(report.levels[4:11] - ideal_transitions()[4:11])
    assert numpy.all(error <= report.half_widths[4:11] + 1e-12)
    numpy.testing.assert_allclose(report.half_widths[4:11], 0.5e-3, rtol=1e-6)


def test_merged_transitions_share_one_level():
    transitions = ideal_transitions()
    transitions[5] = transitions[4]
    levels = numpy.linspace(-0.45, 0.45, 901)
    report = find_transitions(levels, quantize(levels, transitions))
    assert report.missing == ()
    assert report.levels[4] == report.levels[5]


def test_ideal_transitions_values():
    transitions = ideal_transitions()
    assert transitions.size == 15
    assert transitions[0] == pytest.approx(-0.35)
    assert transitions[7] == pytest.approx(0.0)
    assert transitions[14] == pytest.approx(0.35)
    with pytest.raises(ValueError):
        ideal_transitions(lsb=0.0)


def test_quantize_code_first_appears_above_transition():
    transitions = ideal_transitions()
    assert list(quantize([transitions[0], -0.3499, 0.0, 1e-9, 0.5], transitions)) == [0, 1, 7, 8, 15]
    with pytest.raises(ValueError):
        quantize([0.0], transitions[::-1])


@pytest.mark.parametrize("levels, codes", [
    (None, [0]),
    ([], []),
    ([0.0, numpy.inf], [0, 1]),
    ([0.0, 0.1], [0, 17]),
    ([0.0, 0.1], [0]),
])
def test_bad_input_fails(levels, codes):
    with pytest.raises(ValueError):
        find_transitions(levels, codes)


# ---------------------------------------------------------------- early codes
def converter_ramp_start(first_transition):
    """The converter ramp's first levels: coarse from -425 mV, then T1's
    fine window from -355.8 mV, with codes from a converter whose T1 is
    first_transition."""
    coarse = [-0.425, -0.405, -0.385, -0.365]
    fine = list(-0.3558 + 0.00125 * numpy.arange(11))
    upper = list(numpy.arange(-0.34, 0.43, 0.0125))
    levels = numpy.array(coarse + fine + upper)
    transitions = ideal_transitions()
    transitions[0] = first_transition
    return levels, quantize(levels, transitions)


def test_early_code_inside_first_window_is_not_an_error():
    levels, codes = converter_ramp_start(-0.3589)
    assert list(codes[:5]) == [0, 0, 0, 0, 1]
    assert early_code_errors(levels, codes, 5) == 0


def test_calibration_code_at_ramp_start_is_an_error():
    levels, codes = converter_ramp_start(-0.35)
    assert early_code_errors(levels, codes, 5) == 0
    codes[0] = 8
    codes[2] = 7
    assert early_code_errors(levels, codes, 5) == 2


def test_early_code_below_a_measured_transition():
    levels, codes = converter_ramp_start(-0.35)
    codes[4] = 1
    assert early_code_errors(levels, codes, 5) == 1
    codes[4] = 0
    high_levels = numpy.concatenate([[0.3], levels])
    high_codes = numpy.concatenate([[2], codes])
    assert early_code_errors(high_levels, high_codes, 1) == 1


@pytest.mark.parametrize("early", [-1, 200, 2.5, True])
def test_early_count_out_of_range_fails(early):
    levels, codes = converter_ramp_start(-0.35)
    with pytest.raises(ValueError):
        early_code_errors(levels[:100], codes[:100], early)
