# ============================================================================
# codes.py -- missing, out-of-order and differing codes
# ============================================================================

from typing import NamedTuple

import numpy

from measure.checks import as_codes, as_vector, check_code_count, same_length, sort_by_input


class CodeReport(NamedTuple):
    """Codes that never appear, and codes that first appear out of order."""

    absent: tuple
    out_of_order: tuple

    @property
    def missing(self):
        """Count of absent plus out-of-order codes."""
        return len(self.absent) + len(self.out_of_order)


def check_codes(levels, codes, code_count=16):
    """Find absent and out-of-order codes of a converter swept by its input.

    Arguments:
        levels: input level of each sample, any unit; a ramp or the unordered
            samples of a sine.
        codes: output code of each sample, integers 0..code_count-1.
        code_count: number of codes (16 for four bits).

    Samples are sorted by input with a stable sort, so equal levels keep
    their record order. Let first(c) be the sorted position at which code c
    first appears. A code that never appears is absent. A present code c is
    out of order when some present lower code b < c has first(b) > first(c),
    or some present higher code d > c has first(d) < first(c). An inversion
    therefore marks both of its codes: first appearances in the order
    0 1 3 2 4 mark 2 and 3. Absent codes do not make other codes out of order.

    Returns a CodeReport with sorted tuples of absent and out-of-order codes;
    its missing property is their total count. Raises ValueError on missing,
    empty, NaN-bearing, non-integer or out-of-range input, or unequal lengths.
    """
    code_count = check_code_count(code_count)
    levels = as_vector("levels", levels)
    codes = as_codes("codes", codes, code_count)
    same_length(levels=levels, codes=codes)
    levels, codes = sort_by_input(levels, codes)

    # First appearances
    present, first = numpy.unique(codes, return_index=True)
    absent = tuple(int(code) for code in numpy.setdiff1d(numpy.arange(code_count), present))

    # Inversions among present codes
    earliest_above = numpy.minimum.accumulate(first[::-1])[::-1]
    latest_below = numpy.maximum.accumulate(first)
    out_of_order = []
    for index, code in enumerate(present):
        higher_earlier = index + 1 < len(present) and earliest_above[index + 1] < first[index]
        lower_later = index > 0 and latest_below[index - 1] > first[index]
        if higher_earlier or lower_later:
            out_of_order.append(int(code))
    return CodeReport(absent=absent, out_of_order=tuple(out_of_order))


def count_missing_codes(levels, codes, code_count=16):
    """Count absent plus out-of-order codes; see check_codes for definitions."""
    return check_codes(levels, codes, code_count).missing


def count_differing_codes(codes, reference, code_count=16):
    """Count the samples whose code differs from a reference record's.

    Both records hold one code a sample in the same order, integers
    0..code_count-1. Raises ValueError on missing, empty, NaN-bearing,
    non-integer or out-of-range input, or unequal lengths.
    """
    code_count = check_code_count(code_count)
    codes = as_codes("codes", codes, code_count)
    reference = as_codes("reference", reference, code_count)
    same_length(codes=codes, reference=reference)
    return int(numpy.count_nonzero(codes != reference))
