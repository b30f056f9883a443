# ============================================================================
# power.py -- mean power delivered by supplies over a window
# ============================================================================

import numpy

from measure.checks import as_vector, same_length


def mean_power(time, voltages, currents, start, stop):
    """Mean power delivered by one or more sources over [start, stop].

    Arguments:
        time: sample times in seconds, non-decreasing, any spacing.
        voltages: one array per source, the voltage across it in volts
            (+ terminal minus - terminal).
        currents: one array per source in amperes, as ngspice reports a
            voltage source's current: positive when flowing into its +
            terminal through the source. A supply feeding a load therefore
            reports a negative current.
        start, stop: the window in seconds, inside the record, start < stop.

    Power delivered is p(t) = -sum over sources of v(t) * i(t), positive for
    a supply feeding the circuit. The result is the trapezoidal integral of p
    over the window divided by stop - start, in watts. p is linearly
    interpolated at start and stop when they fall between samples.

    Raises ValueError on missing, empty, NaN-bearing or unequal-length input,
    unequal numbers of voltages and currents, decreasing time, or a window
    that is empty or reaches outside the record.
    """
    time = as_vector("time", time, minimum_length=2)
    voltages = _as_waveforms("voltages", voltages)
    currents = _as_waveforms("currents", currents)
    if len(voltages) != len(currents):
        raise ValueError(f"{len(voltages)} voltages but {len(currents)} currents")
    for index, (voltage, current) in enumerate(zip(voltages, currents)):
        same_length(time=time, **{f"voltage{index}": voltage, f"current{index}": current})
    if numpy.any(numpy.diff(time) < 0):
        raise ValueError("time: decreasing")
    if not (numpy.isfinite(start) and numpy.isfinite(stop)) or not start < stop:
        raise ValueError(f"window: need start < stop, got {start!r}, {stop!r}")
    if start < time[0] or stop > time[-1]:
        raise ValueError(
            f"window {start!r}..{stop!r} reaches outside the record {time[0]!r}..{time[-1]!r}")

    # Delivered power
    power = -sum(voltage * current for voltage, current in zip(voltages, currents))

    # Window with interpolated ends
    inside = (time > start) & (time < stop)
    window_time = numpy.concatenate(([start], time[inside], [stop]))
    window_power = numpy.concatenate(
        ([numpy.interp(start, time, power)], power[inside], [numpy.interp(stop, time, power)]))

    # Trapezoidal mean
    steps = numpy.diff(window_time)
    energy = numpy.sum(0.5 * steps * (window_power[1:] + window_power[:-1]))
    return float(energy / (stop - start))


def _as_waveforms(name, waveforms):
    if waveforms is None:
        raise ValueError(f"{name}: missing")
    if isinstance(waveforms, numpy.ndarray) and waveforms.ndim == 1:
        waveforms = [waveforms]
    waveforms = [as_vector(f"{name}[{index}]", waveform)
                 for index, waveform in enumerate(waveforms)]
    if not waveforms:
        raise ValueError(f"{name}: empty")
    return waveforms
