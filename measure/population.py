# ============================================================================
# population.py -- yield, percentiles and worst values over dies
# ============================================================================

from typing import NamedTuple

import numpy

from measure.checks import as_vector
from measure.linearity import linearity


class DieLinearity(NamedTuple):
    """Worst DNL and INL of one die in LSB, and whether both are within the limit."""

    worst_dnl: float
    worst_inl: float
    passed: bool


def die_linearity(transitions, lsb=0.05, limit=0.5):
    """Judge one die's ramp transitions against a DNL and INL limit.

    Arguments:
        transitions: T_1..T_N in volts; NaN marks a transition that the
            ramp never crossed (a missing code), which fails the die.
        lsb: the ideal code width; INL is taken against the ideal line.
        limit: the largest |DNL| and |INL| that pass, in LSB.

    Returns DieLinearity; a die with a missing transition has infinite
    worst values. Raises ValueError on an empty or non-numeric input or a
    limit that is not positive.
    """
    if limit is None or not numpy.isfinite(limit) or limit <= 0:
        raise ValueError(f"limit: expected a positive number, got {limit!r}")
    try:
        values = numpy.asarray(transitions, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"transitions: not numeric ({error})") from None
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"transitions: expected at least two, got shape {values.shape}")
    if numpy.any(numpy.isinf(values)):
        raise ValueError("transitions: holds infinity")
    if numpy.any(numpy.isnan(values)):
        return DieLinearity(worst_dnl=numpy.inf, worst_inl=numpy.inf, passed=False)
    report = linearity(values, lsb, reference="ideal")
    passed = report.worst_dnl <= limit and report.worst_inl <= limit
    return DieLinearity(worst_dnl=report.worst_dnl, worst_inl=report.worst_inl, passed=passed)


def yield_percent(passed):
    """Share of passing dies in percent, from one 0/1 or bool entry a die.

    Raises ValueError on an empty input or entries other than 0 and 1.
    """
    values = as_vector("passed", passed)
    if numpy.any((values != 0) & (values != 1)):
        raise ValueError("passed: expected 0 or 1 for each die")
    return float(100.0 * numpy.mean(values))


def low_percentile(values, percent):
    """The value that all but `percent` % of the dies reach (lower tail).

    Linear interpolation between order statistics (numpy's default), so
    the 1st percentile of 1000 dies lies between the 10th and 11th lowest.
    Raises ValueError on missing, empty or NaN-bearing input or a percent
    outside 0..100.
    """
    values = as_vector("values", values)
    if percent is None or not numpy.isfinite(percent) or not 0 <= percent <= 100:
        raise ValueError(f"percent: expected 0 to 100, got {percent!r}")
    return float(numpy.percentile(values, percent))


def worst_low(values):
    """The lowest value and its index; the first wins on a tie."""
    values = as_vector("values", values)
    index = int(numpy.argmin(values))
    return index, float(values[index])
