# ============================================================================
# test_measure_calibration.py -- calibration cycle count on synthetic clocks
# ============================================================================

import numpy
import pytest

from measure import calibration_cycles, rising_crossings

VDD = 1.8
PERIOD = 4e-9


def uneven_time(stop, seed=6):
    """Sample times with steps from 5 ps to 95 ps."""
    steps = numpy.random.default_rng(seed).uniform(5e-12, 95e-12, int(stop / 40e-12))
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time[time <= stop]


def step(time, at, rise=100e-12):
    """A ramp edge from 0 to VDD whose midpoint is at `at`."""
    return VDD * numpy.clip((time - at) / rise + 0.5, 0.0, 1.0)


def trapezoid_clock(time, duty=0.3, rise=100e-12):
    """Clock whose rising midpoints fall at whole periods; high for `duty`."""
    phase = numpy.mod(time + rise / 2, PERIOD) - rise / 2
    rising = numpy.clip(phase / rise + 0.5, 0.0, 1.0)
    falling = numpy.clip((phase - duty * PERIOD) / rise + 0.5, 0.0, 1.0)
    return VDD * (rising - falling)


def sine_clock(time):
    """Clock rising through VDD/2 at whole periods."""
    return VDD / 2 + VDD / 2 * numpy.sin(2 * numpy.pi * time / PERIOD)


@pytest.mark.parametrize("clock_shape", [trapezoid_clock, sine_clock], ids=["ramp", "sine"])
@pytest.mark.parametrize("cycles", [1, 17, 40])
def test_known_count(clock_shape, cycles):
    # Release at 10.3 ns; edges follow at 12, 16, 20 ns and so on.
    # cal_done rises 0.5 ns after the counted edge, before that clock's fall at 30 % duty.
    time = uneven_time(200e-9)
    release = 10.3e-9
    done = 12e-9 + (cycles - 1) * PERIOD + 0.5e-9
    count = calibration_cycles(time, step(time, release), step(time, done),
                               clock_shape(time), VDD / 2)
    assert count == cycles


def test_rising_crossings_interpolate():
    time = numpy.array([0.0, 1.0, 3.0, 4.0, 7.0])
    signal = numpy.array([0.0, 0.5, 1.5, 0.2, 1.0])
    numpy.testing.assert_allclose(rising_crossings(time, signal, 1.0), [2.0, 7.0])


def test_edge_at_done_counts_and_edge_at_release_does_not():
    # Samples sit exactly on the threshold so that crossing times are exact.
    time = numpy.arange(0.0, 41.0)
    clock = numpy.where(numpy.mod(time, 4) == 0, 0.9, numpy.where(numpy.mod(time, 4) == 1, 1.8, 0.0))
    reset_n = numpy.where(time >= 8, 0.9, 0.0) + numpy.where(time >= 9, 0.9, 0.0)
    cal_done = numpy.where(time >= 20, 0.9, 0.0) + numpy.where(time >= 21, 0.9, 0.0)
    # Edges at 8 (release, excluded), 12, 16, 20 (done, included).
    assert list(rising_crossings(time, clock, 0.9)) == [4.0, 8.0, 12.0, 16.0, 20.0, 24.0, 28.0,
                                                         32.0, 36.0, 40.0]
    assert calibration_cycles(time, reset_n, cal_done, clock, 0.9) == 3


def test_swapped_or_falling_edges_are_caught():
    time = uneven_time(100e-9)
    reset_n, cal_done = step(time, 10.3e-9), step(time, 48.5e-9)
    clock = trapezoid_clock(time)
    assert calibration_cycles(time, reset_n, cal_done, clock, VDD / 2) == 10
    # Falling edges would give 9; swapped inputs have no release.
    assert calibration_cycles(time, reset_n, cal_done, VDD - clock, VDD / 2) == 9
    with pytest.raises(ValueError, match="cal_done: never rises"):
        calibration_cycles(time, cal_done, reset_n, clock, VDD / 2)


def test_cal_done_high_through_reset_is_not_done():
    time = uneven_time(100e-9)
    cal_done = numpy.full(time.size, VDD)
    with pytest.raises(ValueError, match="cal_done"):
        calibration_cycles(time, step(time, 10.3e-9), cal_done, trapezoid_clock(time), VDD / 2)


@pytest.mark.parametrize("case, match", [
    ("never_done", "cal_done: never rises"),
    ("never_released", "reset_n: never released"),
    ("high_at_start", "reset_n: high at the start"),
    ("reset_again", "reset_n: falls again"),
    ("nan", "clock: holds NaN"),
    ("short", "lengths differ"),
    ("decreasing", "time: decreasing"),
    ("missing", "cal_done: missing"),
])
def test_bad_input_fails(case, match):
    time = uneven_time(100e-9)
    reset_n, cal_done, clock = step(time, 10.3e-9), step(time, 48.5e-9), trapezoid_clock(time)
    if case == "never_done":
        cal_done = numpy.zeros(time.size)
    elif case == "never_released":
        reset_n = numpy.zeros(time.size)
    elif case == "high_at_start":
        reset_n = numpy.full(time.size, VDD)
    elif case == "reset_again":
        reset_n = reset_n - step(time, 30e-9)
    elif case == "nan":
        clock[50] = numpy.nan
    elif case == "short":
        clock = clock[:-1]
    elif case == "decreasing":
        time = time[::-1]
    elif case == "missing":
        cal_done = None
    with pytest.raises(ValueError, match=match):
        calibration_cycles(time, reset_n, cal_done, clock, VDD / 2)
