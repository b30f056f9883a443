# ============================================================================
# linearity.py -- DNL and INL from code transitions
# ============================================================================

from typing import NamedTuple

import numpy

from measure.checks import as_vector


class LinearityReport(NamedTuple):
    """DNL and INL in LSB with their worst absolute values and where they fall."""

    dnl: numpy.ndarray
    inl: numpy.ndarray
    worst_dnl: float
    worst_dnl_code: int
    worst_inl: float
    worst_inl_transition: int
    lsb: float
    reference: str


def linearity(transitions, lsb=0.05, reference="ideal"):
    """DNL and INL in LSB from the transitions T_1..T_N of an N+1-code converter.

    Arguments:
        transitions: T_k at index k-1, ascending for a working converter
            (volts, same unit as lsb); NaN entries are refused.
        lsb: the ideal code width (0.05 V for laiflash).
        reference: "ideal" or "endpoint", the line the transitions are
            compared with. "ideal" uses T_k = (k - (N+1)/2) * lsb and the
            code width lsb, so offset and gain error show in INL. "endpoint"
            uses the straight line through T_1 and T_N, whose code width
            (T_N - T_1)/(N - 1) is returned as lsb, so only bow shows.

    DNL of code c = 1..N-1 is (T_{c+1} - T_c) / width - 1, at index c-1;
    codes 0 and N are open-ended and have none. A missing code has DNL -1.
    INL of transition k = 1..N is (T_k - line_k) / width, at index k-1.

    Returns a LinearityReport. worst_dnl and worst_inl are the largest
    absolute values (never negative); worst_dnl_code and
    worst_inl_transition name the first code or transition that reaches
    them. Raises ValueError on missing, NaN-bearing or short input, a
    non-positive lsb, an unknown reference, or an endpoint line with a
    non-positive width.
    """
    transitions = as_vector("transitions", transitions, minimum_length=2)
    count = transitions.size
    index = numpy.arange(1, count + 1)
    if reference == "ideal":
        if not numpy.isfinite(lsb) or lsb <= 0:
            raise ValueError(f"lsb: expected a positive number, got {lsb!r}")
        width = float(lsb)
        line = (index - (count + 1) / 2) * width
    elif reference == "endpoint":
        if count < 3:
            raise ValueError("transitions: an endpoint fit needs at least three")
        width = float((transitions[-1] - transitions[0]) / (count - 1))
        if width <= 0:
            raise ValueError("transitions: endpoint line has a non-positive width")
        line = transitions[0] + (index - 1) * width
    else:
        raise ValueError(f"reference: expected 'ideal' or 'endpoint', got {reference!r}")

    # Differential and integral errors
    dnl = numpy.diff(transitions) / width - 1.0
    inl = (transitions - line) / width

    # Worst values
    worst_dnl_index = int(numpy.argmax(numpy.abs(dnl)))
    worst_inl_index = int(numpy.argmax(numpy.abs(inl)))
    return LinearityReport(
        dnl=dnl,
        inl=inl,
        worst_dnl=float(abs(dnl[worst_dnl_index])),
        worst_dnl_code=worst_dnl_index + 1,
        worst_inl=float(abs(inl[worst_inl_index])),
        worst_inl_transition=worst_inl_index + 1,
        lsb=width,
        reference=reference,
    )
