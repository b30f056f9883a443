# ============================================================================
# test_measure_linearity.py -- DNL and INL against ideal and endpoint lines
# ============================================================================

import numpy
import pytest

from measure import find_transitions, ideal_transitions, linearity, quantize

LSB = 0.05


def deviations(first, second):
    """Transition shifts in LSB giving DNL `first` at code 4 and `second` at code 9.

    Shifting T_5..T_9 by first and T_10..T_15 by first + second leaves every
    other code width ideal.
    """
    shifts = numpy.zeros(15)
    shifts[4:] += first
    shifts[9:] += second
    return shifts


@pytest.mark.parametrize("first, second, worst, code", [
    (0.3, -0.5, 0.5, 9),
    (-0.5, 0.3, 0.5, 4),
    (0.5, -0.3, 0.5, 4),
    (-0.3, 0.5, 0.5, 9),
])
def test_worst_dnl_both_orders(first, second, worst, code):
    shifts = deviations(first, second)
    result = linearity(ideal_transitions() + shifts * LSB)
    expected_dnl = numpy.zeros(14)
    expected_dnl[3], expected_dnl[8] = first, second
    numpy.testing.assert_allclose(result.dnl, expected_dnl, atol=1e-12)
    numpy.testing.assert_allclose(result.inl, shifts, atol=1e-12)
    assert result.worst_dnl == pytest.approx(worst, abs=1e-12)
    assert result.worst_dnl_code == code
    assert result.worst_inl == pytest.approx(numpy.max(numpy.abs(shifts)), abs=1e-12)


def test_worst_inl_both_orders():
    for shifts, transition in (([0.2] + [0.0] * 13 + [-0.4], 15), ([-0.4] + [0.0] * 13 + [0.2], 1)):
        result = linearity(ideal_transitions() + numpy.array(shifts) * LSB)
        assert result.worst_inl == pytest.approx(0.4, abs=1e-12)
        assert result.worst_inl_transition == transition


def test_gain_and_offset_against_both_lines():
    transitions = 1.1 * ideal_transitions() + 0.01
    ideal = linearity(transitions, LSB, reference="ideal")
    endpoint = linearity(transitions, LSB, reference="endpoint")
    # Ideal line: the last transition sits 35 mV + 10 mV high.
    assert ideal.worst_inl == pytest.approx(0.9, abs=1e-12)
    assert ideal.worst_inl_transition == 15
    assert ideal.worst_dnl == pytest.approx(0.1, abs=1e-12)
    assert endpoint.lsb == pytest.approx(0.055, abs=1e-15)
    assert endpoint.worst_inl == pytest.approx(0.0, abs=1e-12)
    assert endpoint.worst_dnl == pytest.approx(0.0, abs=1e-12)


def test_endpoint_shows_bow():
    shifts = numpy.zeros(15)
    shifts[7] = 0.25
    result = linearity(ideal_transitions() + shifts * LSB, reference="endpoint")
    assert result.worst_inl == pytest.approx(0.25, abs=1e-12)
    assert result.worst_inl_transition == 8


def test_ramp_record_linearity():
    shifts = deviations(0.3, -0.5)
    transitions = ideal_transitions() + shifts * LSB
    levels = numpy.arange(-0.45, 0.45, 0.1e-3) + 0.03e-3
    report = find_transitions(levels, quantize(levels, transitions))
    result = linearity(report.levels)
    # Each measured transition is within 0.05 mV, 0.001 LSB.
    assert result.worst_dnl == pytest.approx(0.5, abs=0.003)
    assert result.worst_dnl_code == 9
    assert result.dnl[3] == pytest.approx(0.3, abs=0.003)


def test_sine_record_linearity():
    shifts = deviations(-0.4, 0.2)
    transitions = ideal_transitions() + shifts * LSB
    phases = numpy.random.default_rng(5).uniform(0, 2 * numpy.pi, 20000)
    levels = 0.45 * numpy.sin(phases)
    report = find_transitions(levels, quantize(levels, transitions))
    result = linearity(report.levels)
    assert result.worst_dnl == pytest.approx(0.4, abs=0.01)
    assert result.worst_dnl_code == 4
    assert result.dnl[8] == pytest.approx(0.2, abs=0.01)
    numpy.testing.assert_allclose(result.inl, shifts, atol=0.01)


def test_merged_transitions_give_dnl_of_minus_one():
    transitions = ideal_transitions()
    transitions[5] = transitions[4]
    result = linearity(transitions)
    assert result.dnl[4] == pytest.approx(-1.0)
    assert result.dnl[5] == pytest.approx(1.0)
    assert result.worst_dnl == pytest.approx(1.0)


@pytest.mark.parametrize("transitions, arguments", [
    (None, {}),
    ([], {}),
    ([0.0], {}),
    (numpy.where(numpy.arange(15) == 3, numpy.nan, ideal_transitions()), {}),
    (ideal_transitions(), {"lsb": 0.0}),
    (ideal_transitions(), {"lsb": numpy.nan}),
    (ideal_transitions(), {"reference": "best"}),
    (ideal_transitions()[::-1], {"reference": "endpoint"}),
])
def test_bad_input_fails(transitions, arguments):
    with pytest.raises(ValueError):
        linearity(transitions, **arguments)
