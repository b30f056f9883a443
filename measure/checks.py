# ============================================================================
# checks.py -- input checks shared by the measurement functions
# ============================================================================

import numpy


def as_vector(name, values, minimum_length=1):
    """Return values as a finite one-dimensional float array.

    Raises ValueError when values are missing (None), not numeric, not
    one-dimensional, shorter than minimum_length, or hold NaN or infinity.
    """
    if values is None:
        raise ValueError(f"{name}: missing")
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected one dimension, got shape {array.shape}")
    if array.size < minimum_length:
        raise ValueError(f"{name}: {array.size} samples, need at least {minimum_length}")
    if not numpy.all(numpy.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or infinity")
    return array


def as_codes(name, values, code_count):
    """Return values as an integer array of codes in 0..code_count-1.

    Values must lie within 1e-6 of an integer, as ngspice prints them in
    floating point. Raises ValueError otherwise.
    """
    array = as_vector(name, values)
    rounded = numpy.rint(array)
    if numpy.any(numpy.abs(array - rounded) > 1e-6):
        raise ValueError(f"{name}: holds values that are not integers")
    if numpy.any(rounded < 0) or numpy.any(rounded > code_count - 1):
        raise ValueError(f"{name}: holds codes outside 0..{code_count - 1}")
    return rounded.astype(int)


def same_length(**arrays):
    """Raise ValueError unless every named array has the same length."""
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"lengths differ: {lengths}")


def sort_by_input(levels, *others):
    """Sort levels ascending with a stable sort and carry the other arrays.

    Equal levels keep their record order, so a sine's repeated levels are
    ordered by time.
    """
    order = numpy.argsort(levels, kind="stable")
    return (levels[order],) + tuple(other[order] for other in others)


def check_code_count(code_count):
    """Raise ValueError unless code_count is an integer of 2 or more."""
    if isinstance(code_count, bool) or not isinstance(code_count, (int, numpy.integer)):
        raise ValueError(f"code_count: expected an integer, got {code_count!r}")
    if code_count < 2:
        raise ValueError(f"code_count: expected 2 or more, got {code_count}")
    return int(code_count)
