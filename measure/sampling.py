# ============================================================================
# sampling.py -- sampling instants and input-change margin
# ============================================================================

import numpy

from measure.calibration import rising_crossings
from measure.checks import as_vector, same_length

# The sampled charge must be frozen and the switch fully open before the
# bench moves its input.
HOLD_AFTER_SAMPLING = 0.2e-9


def input_change_margin(time, switch_gates, changes, edge, threshold):
    """Smallest margin of a bench's input changes inside the switches' open window.

    Arguments:
        time: sample times in seconds, non-decreasing.
        switch_gates: one or more waveforms of active-low input switch gates
            (ph1sb at each slice): a rising crossing opens the switch (the
            sampling instant), a falling crossing closes it again.
        changes: start times of each input change, in seconds.
        edge: duration of each change, in seconds.
        threshold: logic threshold in volts, normally vdd/2.

    For each change, the latest sampling instant of any gate before it and
    the earliest closing of any gate after that instant are found. The
    margin is the smaller of (change - sampling instant - 0.2 ns) and
    (closing - change end); a change with no closing after it in the record
    is judged on its sampling side alone.

    Returns the smallest margin in seconds; a negative margin means that a
    change falls within 0.2 ns of a sampling instant or on a closed switch.
    Raises ValueError on missing or garbled input, no change, a gate that
    never opens, or a change with no sampling instant before it.
    """
    time = as_vector("time", time, minimum_length=2)
    changes = as_vector("changes", changes)
    if not numpy.isfinite(edge) or edge < 0:
        raise ValueError(f"edge: expected a duration, got {edge!r}")
    if not numpy.isfinite(threshold):
        raise ValueError(f"threshold: expected a number, got {threshold!r}")
    if isinstance(switch_gates, numpy.ndarray) and switch_gates.ndim == 1:
        switch_gates = [switch_gates]
    if not switch_gates:
        raise ValueError("switch_gates: missing")

    openings, closings = [], []
    for index, gate in enumerate(switch_gates):
        gate = as_vector(f"switch_gates[{index}]", gate, minimum_length=2)
        same_length(time=time, gate=gate)
        opened = rising_crossings(time, gate, threshold)
        if opened.size == 0:
            raise ValueError(f"switch_gates[{index}]: never opens")
        openings.append(opened)
        closings.append(rising_crossings(time, -gate, -threshold))
    openings = numpy.sort(numpy.concatenate(openings))
    closings = numpy.sort(numpy.concatenate(closings))

    margins = []
    for change in changes:
        before = openings[openings <= change]
        if before.size == 0:
            raise ValueError(f"changes: no sampling instant before {change:.4e} s")
        margin = change - before[-1] - HOLD_AFTER_SAMPLING
        closing = closings[closings > before[-1]]
        if closing.size:
            margin = min(margin, closing[0] - change - edge)
        margins.append(margin)
    return float(min(margins))


def sampling_instants(time, gate, threshold, starts, period):
    """One sampling instant a cycle: the rising crossing of gate in each window.

    Arguments:
        time: sample times in seconds, non-decreasing.
        gate: waveform whose rising edge samples the input (a slice's ph1eb,
            which opens the bottom-plate resets), in volts.
        threshold: crossing level in volts, normally vdd/2.
        starts: start time of each cycle's window, in seconds.
        period: window length in seconds; window n is [starts[n],
            starts[n] + period).

    Crossings are interpolated between samples (see rising_crossings).
    Returns an array of one instant a window, in the order of starts.
    Raises ValueError on missing or garbled input, a non-positive period,
    or a window with no rising crossing or more than one (a gate that
    rings across the threshold).
    """
    time = as_vector("time", time, minimum_length=2)
    gate = as_vector("gate", gate, minimum_length=2)
    same_length(time=time, gate=gate)
    starts = as_vector("starts", starts)
    if not numpy.isfinite(threshold):
        raise ValueError(f"threshold: expected a number, got {threshold!r}")
    if not numpy.isfinite(period) or period <= 0:
        raise ValueError(f"period: expected a positive duration, got {period!r}")
    edges = rising_crossings(time, gate, threshold)

    # Exactly one edge a window
    instants = []
    for start in starts:
        inside = edges[(edges >= start) & (edges < start + period)]
        if inside.size != 1:
            raise ValueError(f"gate: {inside.size} rising crossings in the window from {start:.4e} s, "
                             "expected one")
        instants.append(inside[0])
    return numpy.array(instants)
