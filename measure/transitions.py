# ============================================================================
# transitions.py -- code transitions from ramp records
# ============================================================================

from typing import NamedTuple

import numpy

from measure.checks import as_codes, as_vector, check_code_count, same_length, sort_by_input


class TransitionReport(NamedTuple):
    """Transition levels, their bracket half-widths and the missing ones."""

    levels: numpy.ndarray
    half_widths: numpy.ndarray
    missing: tuple


def ideal_transitions(lsb=0.05, code_count=16):
    """Ideal transition levels T_k = (k - code_count/2) * lsb for k = 1..code_count-1.

    With the defaults (volts): -0.35 V to +0.35 V in 50 mV steps, index k-1.
    """
    code_count = check_code_count(code_count)
    if not numpy.isfinite(lsb) or lsb <= 0:
        raise ValueError(f"lsb: expected a positive number, got {lsb!r}")
    return (numpy.arange(1, code_count) - code_count / 2) * lsb


def quantize(levels, transitions):
    """Codes of an ideal flash converter with the given transition levels.

    Code k first appears above T_k, so a level's code is the number of
    transitions strictly below it. transitions must be non-decreasing;
    two equal transitions make the code between them missing.
    """
    levels = as_vector("levels", levels)
    transitions = as_vector("transitions", transitions)
    if numpy.any(numpy.diff(transitions) < 0):
        raise ValueError("transitions: decreasing")
    return numpy.searchsorted(transitions, levels, side="left").astype(int)


def find_transitions(levels, codes, code_count=16):
    """Find each code transition T_k, k = 1..code_count-1, of a swept converter.

    Arguments:
        levels: input level of each sample (volts, or any unit; results are
            in the same unit); a ramp or the unordered samples of a sine.
        codes: output code of each sample, integers 0..code_count-1.
        code_count: number of codes (16 for four bits).

    Samples are sorted by input with a stable sort. For each k, let i be the
    first sorted sample with code >= k. T_k is the midpoint of sample i-1
    (the last sample before it, whose code is < k) and sample i, and its
    half-width is half their spacing, so unequal steps are handled. T_k is
    missing (NaN, listed in missing) when no sample has code >= k or the
    very first sample already has code >= k. A decreasing converter, or an
    input of the wrong sign, therefore shows most transitions missing.

    Returns a TransitionReport: levels and half_widths are arrays of
    code_count-1 entries with index k-1; missing is a tuple of k. Raises
    ValueError on missing, empty, NaN-bearing, non-integer or out-of-range
    input, or unequal lengths.
    """
    code_count = check_code_count(code_count)
    levels = as_vector("levels", levels)
    codes = as_codes("codes", codes, code_count)
    same_length(levels=levels, codes=codes)
    levels, codes = sort_by_input(levels, codes)

    # Bracketing samples
    transition_levels = numpy.full(code_count - 1, numpy.nan)
    half_widths = numpy.full(code_count - 1, numpy.nan)
    missing = []
    for k in range(1, code_count):
        above = numpy.flatnonzero(codes >= k)
        if above.size == 0 or above[0] == 0:
            missing.append(k)
            continue
        upper = above[0]
        transition_levels[k - 1] = 0.5 * (levels[upper - 1] + levels[upper])
        half_widths[k - 1] = 0.5 * (levels[upper] - levels[upper - 1])
    return TransitionReport(levels=transition_levels, half_widths=half_widths,
                            missing=tuple(missing))


def early_code_errors(levels, codes, early, code_count=16):
    """Count the first `early` samples whose code the rest of the ramp contradicts.

    Arguments:
        levels, codes: the recorded ramp in record order (as find_transitions).
        early: how many samples at the start of the record are judged; the
            samples after them measure the transitions that judge them.

    For each k the later samples give a bracket: T_k lies between the last
    later sample below it and the first one above it (find_transitions).
    An early sample at level L with code c is an error when some k has the
    whole bracket below L and c < k, or the whole bracket above L and
    c >= k. Where a transition lies below every later sample, L below the
    lowest later level leaves it open, and likewise at the top; so a level
    inside a transition's bracket or outside the later ramp is never
    counted, and only codes that the ramp itself contradicts are.

    Returns the count. Raises ValueError on bad input (see find_transitions),
    on early outside 0..len-1, or when no later sample remains.
    """
    code_count = check_code_count(code_count)
    levels = as_vector("levels", levels)
    codes = as_codes("codes", codes, code_count)
    same_length(levels=levels, codes=codes)
    if isinstance(early, bool) or not isinstance(early, (int, numpy.integer)) \
            or early < 0 or early >= levels.size:
        raise ValueError(f"early: expected 0 to {levels.size - 1} samples, got {early!r}")
    later_levels, later_codes = sort_by_input(levels[early:], codes[early:])

    # Bracket of each transition from the later ramp
    below = numpy.full(code_count - 1, -numpy.inf)
    above = numpy.full(code_count - 1, numpy.inf)
    for k in range(1, code_count):
        reached = numpy.flatnonzero(later_codes >= k)
        if reached.size == 0:
            below[k - 1] = later_levels[-1]
        elif reached[0] == 0:
            above[k - 1] = later_levels[0]
        else:
            below[k - 1] = later_levels[reached[0] - 1]
            above[k - 1] = later_levels[reached[0]]

    # Early samples against the brackets
    errors = 0
    for level, code in zip(levels[:early], codes[:early]):
        k = numpy.arange(1, code_count)
        too_low = (above <= level) & (code < k)
        too_high = (below >= level) & (code >= k)
        errors += int(numpy.any(too_low | too_high))
    return errors
