# ============================================================================
# test_measure_power.py -- mean supply power on uneven time steps
# ============================================================================

import numpy
import pytest

from measure import mean_power


def uneven_time(stop=1e-6, seed=7):
    """Sample times with steps from 0.1 ns to 1.9 ns."""
    steps = numpy.random.default_rng(seed).uniform(0.1e-9, 1.9e-9, int(stop / 1e-9) + 100)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time[time <= stop]


def test_constant_supply_and_sink():
    # A supply feeding 5 mA reports -5 mA; a source absorbing 1 mA reports +1 mA.
    time = uneven_time()
    supply = numpy.full(time.size, 1.8), numpy.full(time.size, -5e-3)
    sink = numpy.full(time.size, 0.9), numpy.full(time.size, 1e-3)
    watts = mean_power(time, [supply[0], sink[0]], [supply[1], sink[1]], 0.1234e-6, 0.9e-6)
    assert watts == pytest.approx(1.8 * 5e-3 - 0.9 * 1e-3, rel=1e-12)
    assert mean_power(time, supply[0], supply[1], 0.1234e-6, 0.9e-6) == \
        pytest.approx(9e-3, rel=1e-12)


def test_ramp_current_window_ends_between_samples():
    # p = 1.8 * 20 A/s * t is linear, so the trapezoid and the end interpolation are exact.
    time = uneven_time()
    voltage = numpy.full(time.size, 1.8)
    current = -2e4 * time
    start, stop = 0.1234e-6, 0.8765e-6
    assert mean_power(time, [voltage], [current], start, stop) == \
        pytest.approx(1.8 * 2e4 * (start + stop) / 2, rel=1e-10)


def test_sine_supply_in_phase():
    # Mean of (1.8 + 0.2 sin)(5 mA + 2 mA sin) over whole periods is 9 mW + 0.2 mW.
    time = uneven_time()
    angle = 2 * numpy.pi * 20e6 * time
    voltage = 1.8 + 0.2 * numpy.sin(angle)
    current = -(5e-3 + 2e-3 * numpy.sin(angle))
    start = 0.1e-6 + 0.3e-9
    watts = mean_power(time, [voltage], [current], start, start + 0.8e-6)
    assert watts == pytest.approx(9.2e-3, rel=2e-4)


def test_sine_supply_in_quadrature_adds_nothing():
    time = uneven_time()
    angle = 2 * numpy.pi * 20e6 * time
    voltage = 1.8 + 0.2 * numpy.sin(angle)
    current = -(5e-3 + 2e-3 * numpy.cos(angle))
    watts = mean_power(time, [voltage], [current], 0.05e-6, 0.85e-6)
    assert watts == pytest.approx(9.0e-3, rel=2e-4)


@pytest.mark.parametrize("case, match", [
    ("missing", "voltages: missing"),
    ("empty", "voltages: empty"),
    ("nan", "NaN"),
    ("short", "lengths differ"),
    ("count", "voltages but"),
    ("decreasing", "time: decreasing"),
    ("outside", "outside the record"),
    ("reversed", "start < stop"),
    ("two_dimensional", "one dimension"),
])
def test_bad_input_fails(case, match):
    time = uneven_time(1e-7)
    voltages = [numpy.full(time.size, 1.8)]
    currents = [numpy.full(time.size, -5e-3)]
    start, stop = 1e-8, 9e-8
    if case == "missing":
        voltages = None
    elif case == "empty":
        voltages, currents = [], []
    elif case == "nan":
        currents[0][10] = numpy.nan
    elif case == "short":
        currents = [currents[0][:-1]]
    elif case == "count":
        currents = currents * 2
    elif case == "decreasing":
        time = time[::-1].copy()
    elif case == "outside":
        stop = 2e-7
    elif case == "reversed":
        start, stop = stop, start
    elif case == "two_dimensional":
        voltages = [numpy.ones((2, time.size))]
    with pytest.raises(ValueError, match=match):
        mean_power(time, voltages, currents, start, stop)
