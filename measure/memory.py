# ============================================================================
# memory.py -- comparator memory fitted over the last sample's step
# ============================================================================

from typing import NamedTuple

import numpy

from measure.checks import as_vector


class MemoryFit(NamedTuple):
    """Memory of the last sample, fitted to measured threshold shifts.

    shift = reference + plates * step + decision * (step > 0), where step
    is the last sample's distance above the threshold and shift the
    input-referred pull on the decision, so a negative shift raises the
    threshold. reference places the threshold that the shifts count from
    against a last decision of zero.
    """

    reference: float
    plates: float
    decision: float
    fitted: numpy.ndarray
    residuals: numpy.ndarray
    worst_index: int
    worst: float


def memory_fit(steps, shifts):
    """Least-squares fit of the memory over steps of both signs.

    Arguments:
        steps: the last sample's distance above the threshold, in volts;
            none may be zero, each sign needs at least one step, and four
            or more steps with three distinct values are needed so that a
            residual is left.
        shifts: the measured shift at each step, in volts.

    Returns MemoryFit: reference in volts, plates in volts per volt of
    step, decision in volts (the shift that a last decision of one adds),
    the fitted shifts, the residuals (measured minus fitted), and the
    largest |residual| with its index (the first wins on a tie). Raises
    ValueError on missing, unequal, non-finite or one-signed input, or on
    steps that cannot tell the three terms apart.
    """
    steps = as_vector("steps", steps)
    shifts = as_vector("shifts", shifts)
    if steps.size != shifts.size:
        raise ValueError(f"steps and shifts: {steps.size} against {shifts.size} values")
    if steps.size < 4:
        raise ValueError(f"steps: expected at least four, got {steps.size}")
    if numpy.any(steps == 0):
        raise ValueError("steps: a zero step leaves the last decision undefined")
    if not numpy.any(steps > 0) or not numpy.any(steps < 0):
        raise ValueError("steps: expected steps of both signs")
    design = numpy.column_stack([numpy.ones(steps.size), steps, (steps > 0).astype(float)])
    coefficients, _, rank, _ = numpy.linalg.lstsq(design, shifts, rcond=None)
    if rank < 3:
        raise ValueError("steps: the fit's three terms cannot be told apart")
    fitted = design @ coefficients
    residuals = shifts - fitted
    worst_index = int(numpy.argmax(numpy.abs(residuals)))
    reference, plates, decision = (float(value) for value in coefficients)
    return MemoryFit(reference=reference, plates=plates, decision=decision, fitted=fitted,
                     residuals=residuals, worst_index=worst_index,
                     worst=float(abs(residuals[worst_index])))
