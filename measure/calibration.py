# ============================================================================
# calibration.py -- clock cycles from reset release to calibration done
# ============================================================================

import numpy

from measure.checks import as_vector, same_length


def rising_crossings(time, signal, threshold):
    """Times at which signal rises through threshold, linearly interpolated.

    A rising crossing lies between samples i and i+1 when signal[i] <
    threshold <= signal[i+1]. A signal that starts at or above threshold has
    no crossing at the first sample. There is no hysteresis, so a record
    that rings across the threshold gives one crossing per ring.
    """
    time = as_vector("time", time)
    signal = as_vector("signal", signal)
    same_length(time=time, signal=signal)
    _check_time(time)
    below = signal < threshold
    edges = numpy.flatnonzero(below[:-1] & ~below[1:])
    before, after = signal[edges], signal[edges + 1]
    fraction = (threshold - before) / (after - before)
    return time[edges] + fraction * (time[edges + 1] - time[edges])


def calibration_cycles(time, reset_n, cal_done, clock, threshold):
    """Count clock cycles from reset release until calibration is done.

    Arguments:
        time: sample times in seconds, non-decreasing, any spacing.
        reset_n, cal_done, clock: sampled waveforms in volts.
        threshold: logic threshold in volts, normally vdd/2.

    Edges are rising crossings of threshold, interpolated between samples
    (see rising_crossings). The release is reset_n's first rising edge; the
    record must start with reset_n low. The done time is cal_done's first
    rising edge after the release. The count is the number of clock rising
    edges later than the release and no later than the done time, so the
    clock edge that launches cal_done is included and an edge at the very
    instant of release is not. cal_done must cross threshold after the
    clock edge that launches it; a cal_done edge much faster than the clock
    edge can cross first and lose that cycle from the count.

    Returns the count as an int. Raises ValueError on missing, empty,
    NaN-bearing or unequal-length input, decreasing time, reset_n never
    released (or high at the start), reset_n falling again before the done
    time, or cal_done never rising after the release.
    """
    time = as_vector("time", time, minimum_length=2)
    reset_n = as_vector("reset_n", reset_n, minimum_length=2)
    cal_done = as_vector("cal_done", cal_done, minimum_length=2)
    clock = as_vector("clock", clock, minimum_length=2)
    same_length(time=time, reset_n=reset_n, cal_done=cal_done, clock=clock)
    if not numpy.isfinite(threshold):
        raise ValueError(f"threshold: expected a number, got {threshold!r}")

    # Reset release
    if reset_n[0] >= threshold:
        raise ValueError("reset_n: high at the start of the record, no release seen")
    releases = rising_crossings(time, reset_n, threshold)
    if releases.size == 0:
        raise ValueError("reset_n: never released")
    release = releases[0]

    # Calibration done
    dones = rising_crossings(time, cal_done, threshold)
    dones = dones[dones > release]
    if dones.size == 0:
        raise ValueError("cal_done: never rises after reset release")
    done = dones[0]

    # Reset held through calibration
    falls = rising_crossings(time, -reset_n, -threshold)
    if numpy.any((falls > release) & (falls < done)):
        raise ValueError("reset_n: falls again before cal_done rises")

    # Clock edges in the window
    edges = rising_crossings(time, clock, threshold)
    return int(numpy.count_nonzero((edges > release) & (edges <= done)))


def _check_time(time):
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("time: decreasing")
