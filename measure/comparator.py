# ============================================================================
# comparator.py -- comparator thresholds, offsets and the worst offset
# ============================================================================

from typing import NamedTuple

import numpy

from measure.checks import as_codes, as_vector, same_length, sort_by_input


class WorstOffset(NamedTuple):
    """The comparator with the largest absolute offset and its signed offset."""

    index: int
    offset: float


def comparator_threshold(levels, decisions):
    """Threshold of one comparator from its decisions against input.

    Arguments:
        levels: differential input of each decision (volts, or any unit;
            the result is in the same unit); a ramp or unordered samples.
        decisions: 0 or 1 for each sample, 1 meaning input above threshold.

    Samples are sorted by input with a stable sort. The threshold is the
    midpoint of the first sample deciding 1 and the sample just before it
    (which decides 0), so unequal steps are handled. Later 0 decisions from
    noise are ignored.

    Raises ValueError on missing, empty, NaN-bearing, non-binary or
    unequal-length input, and when no sample decides 1 or the lowest input
    already decides 1 (threshold outside the swept range, or the output
    inverted).
    """
    levels = as_vector("levels", levels)
    decisions = as_codes("decisions", decisions, 2)
    same_length(levels=levels, decisions=decisions)
    levels, decisions = sort_by_input(levels, decisions)
    ones = numpy.flatnonzero(decisions == 1)
    if ones.size == 0:
        raise ValueError("decisions: never 1, threshold above the swept range")
    upper = ones[0]
    if upper == 0:
        raise ValueError("decisions: 1 at the lowest input, threshold below the swept range")
    return float(0.5 * (levels[upper - 1] + levels[upper]))


def comparator_offset(levels, decisions, nominal):
    """Offset = threshold - nominal, in the unit of levels; see comparator_threshold."""
    if nominal is None or not numpy.isfinite(nominal):
        raise ValueError(f"nominal: expected a number, got {nominal!r}")
    return comparator_threshold(levels, decisions) - float(nominal)


def worst_offset(offsets):
    """The largest absolute offset among several comparators.

    Returns WorstOffset(index, offset): the position in offsets and the
    signed offset there. On equal magnitudes the first wins. Raises
    ValueError on missing, empty or NaN-bearing input.
    """
    offsets = as_vector("offsets", offsets)
    index = int(numpy.argmax(numpy.abs(offsets)))
    return WorstOffset(index=index, offset=float(offsets[index]))
