# ============================================================================
# test_measure_memory.py -- memory fit over steps of both signs
# ============================================================================

import numpy
import pytest

from measure.memory import memory_fit

STEPS = numpy.array([-0.6, -0.35, -0.1, 0.1, 0.45, 0.8])


def shifts(reference, plates, decision, steps=STEPS):
    return reference + plates * steps + decision * (steps > 0)


# ---------------------------------------------------------------- known answer
@pytest.mark.parametrize("reference, plates, decision", [
    (0.0, -0.016, -0.0043), (0.0, 0.016, 0.0043), (0.0016, -0.002, -0.0016),
    (-0.001, 0.005, -0.008)])
def test_known_coefficients_come_back(reference, plates, decision):
    fit = memory_fit(STEPS, shifts(reference, plates, decision))
    assert fit.reference == pytest.approx(reference, abs=1e-12)
    assert fit.plates == pytest.approx(plates, abs=1e-12)
    assert fit.decision == pytest.approx(decision, abs=1e-12)
    assert fit.worst == pytest.approx(0.0, abs=1e-12)
    numpy.testing.assert_allclose(fit.fitted, shifts(reference, plates, decision), atol=1e-12)


def test_terms_are_kept_apart():
    # a decision alone, a reference alone and a slope alone
    for values, expected in ((shifts(0.0, 0.0, -0.004), (0.0, 0.0, -0.004)),
                             (shifts(0.002, 0.0, 0.0), (0.002, 0.0, 0.0)),
                             (shifts(0.0, -0.02, 0.0), (0.0, -0.02, 0.0))):
        fit = memory_fit(STEPS, values)
        assert (fit.reference, fit.plates, fit.decision) == pytest.approx(expected, abs=1e-12)


def test_order_of_steps_does_not_matter():
    order = numpy.array([5, 0, 3, 1, 4, 2])
    fit = memory_fit(STEPS[order], shifts(0.001, -0.016, -0.0043)[order])
    assert (fit.reference, fit.plates, fit.decision) == pytest.approx((0.001, -0.016, -0.0043), abs=1e-12)


def test_least_squares_over_a_disturbed_point():
    # +1 mV on one step: the residuals meet the normal equations, summing
    # to zero over all steps and over the positive ones, and against the steps
    values = shifts(0.0, -0.016, -0.0043)
    values[2] += 0.001
    fit = memory_fit(STEPS, values)
    assert fit.plates != pytest.approx(-0.016, abs=1e-5)
    assert numpy.sum(fit.residuals) == pytest.approx(0.0, abs=1e-15)
    assert numpy.sum(fit.residuals[STEPS > 0]) == pytest.approx(0.0, abs=1e-15)
    assert numpy.sum(STEPS * fit.residuals) == pytest.approx(0.0, abs=1e-15)
    numpy.testing.assert_allclose(fit.residuals, values - fit.fitted, atol=1e-15)
    assert fit.worst_index == 2


# ---------------------------------------------------------------- worst residual
@pytest.mark.parametrize("first, second", [(0.001, -0.002), (-0.002, 0.001), (0.002, -0.001)])
def test_worst_residual_in_both_orders(first, second):
    # two disturbed points of unequal size; the larger residual wins
    # wherever it stands
    steps = numpy.array([-0.6, -0.5, -0.4, -0.3, -0.2, 0.2, 0.5, 0.8])
    base = shifts(0.0, -0.016, -0.0043, steps)
    for index_first, index_second in ((0, 4), (4, 0)):
        values = base.copy()
        values[index_first] += first
        values[index_second] += second
        fit = memory_fit(steps, values)
        larger = index_first if abs(first) > abs(second) else index_second
        assert fit.worst_index == larger
        assert fit.worst == pytest.approx(abs(fit.residuals[larger]), abs=1e-15)
        assert fit.worst > 0.0005


# ---------------------------------------------------------------- bad input
@pytest.mark.parametrize("steps, values, match", [
    (None, [0.0] * 4, "missing"),
    (STEPS, None, "missing"),
    ([-0.1, "a", 0.1, 0.2], [0.0] * 4, "not numeric"),
    (STEPS, shifts(0.0, -0.016, -0.0043)[:5], "6 against 5"),
    ([-0.1, 0.1, 0.2], [0.001, -0.005, -0.006], "at least four"),
    ([-0.1, 0.0, 0.1, 0.2], [0.001, 0.0, -0.005, -0.006], "zero step"),
    ([0.1, 0.2, 0.3, 0.4], [-0.005, -0.006, -0.007, -0.008], "both signs"),
    ([-0.1, -0.2, -0.3, -0.4], [0.001, 0.002, 0.003, 0.004], "both signs"),
    ([-0.1, -0.1, 0.1, 0.1], [0.001, 0.001, -0.005, -0.005], "told apart"),
    (STEPS, numpy.where(STEPS > 0, numpy.nan, 0.001), "NaN"),
    ([[-0.1, 0.1, 0.2, 0.3]], [[0.0] * 4], "one dimension"),
])
def test_garbled_input_fails(steps, values, match):
    with pytest.raises(ValueError, match=match):
        memory_fit(steps, values)
