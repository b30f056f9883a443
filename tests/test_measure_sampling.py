# ============================================================================
# test_measure_sampling.py -- sampling instants and input-change margin
# ============================================================================

import numpy
import pytest

from measure import input_change_margin, sampling_instants

PERIOD = 4e-9
EDGE = 100e-12


def gate(time, opens, closes):
    """Active-low switch gate: high (open) from each opening to the next closing,
    with 20 ps linear edges centred on the given times."""
    level = numpy.zeros_like(time)
    for opened, closed in zip(opens, closes):
        level = numpy.maximum(level, numpy.clip((time - opened) / 20e-12 + 0.5, 0, 1)
                              * numpy.clip((closed - time) / 20e-12 + 0.5, 0, 1))
    return 1.8 * level


def record(opens, closes):
    time = numpy.arange(0, 5 * PERIOD, 1e-12)
    return time, gate(time, opens, closes)


def test_margin_on_sampling_side():
    opens = [1.0e-9 + k * PERIOD for k in range(4)]
    closes = [2.5e-9 + k * PERIOD for k in range(4)]
    time, ph1sb = record(opens, closes)
    changes = [opens[1] + 0.5e-9, opens[2] + 0.5e-9]
    # 0.5 ns after opening: 0.3 ns past the hold; closing is 0.9 ns after the change's end.
    assert input_change_margin(time, ph1sb, changes, EDGE, 0.9) == pytest.approx(0.3e-9, abs=2e-12)


def test_margin_on_closing_side():
    opens = [1.0e-9 + k * PERIOD for k in range(4)]
    closes = [2.5e-9 + k * PERIOD for k in range(4)]
    time, ph1sb = record(opens, closes)
    changes = [opens[1] + 1.35e-9]
    # Ends at 1.45 ns after opening, 50 ps before closing.
    assert input_change_margin(time, ph1sb, changes, EDGE, 0.9) == pytest.approx(50e-12, abs=2e-12)


def test_change_on_sampling_instant_is_negative():
    opens = [1.0e-9 + k * PERIOD for k in range(4)]
    closes = [2.5e-9 + k * PERIOD for k in range(4)]
    time, ph1sb = record(opens, closes)
    changes = [opens[2] + 0.05e-9]
    assert input_change_margin(time, ph1sb, changes, EDGE, 0.9) == pytest.approx(-0.15e-9, abs=2e-12)


def test_change_on_closed_switch_is_negative():
    opens = [1.0e-9 + k * PERIOD for k in range(4)]
    closes = [2.5e-9 + k * PERIOD for k in range(4)]
    time, ph1sb = record(opens, closes)
    changes = [closes[1] + 0.3e-9]
    assert input_change_margin(time, ph1sb, changes, EDGE, 0.9) < -0.3e-9


def test_worst_of_several_changes_in_both_orders():
    opens = [1.0e-9 + k * PERIOD for k in range(4)]
    closes = [2.5e-9 + k * PERIOD for k in range(4)]
    time, ph1sb = record(opens, closes)
    early = opens[1] + 0.3e-9   # 0.1 ns past the hold
    late = opens[2] + 0.6e-9    # 0.4 ns past the hold
    for changes in ([early, late], [late, early]):
        assert input_change_margin(time, ph1sb, changes, EDGE, 0.9) == pytest.approx(0.1e-9, abs=2e-12)


def test_latest_gate_of_several_sets_the_margin():
    opens = [1.0e-9 + k * PERIOD for k in range(4)]
    closes = [2.5e-9 + k * PERIOD for k in range(4)]
    time, near = record(opens, closes)
    _, far = record([t + 80e-12 for t in opens], closes)
    changes = [opens[1] + 0.5e-9]
    for gates in ([near, far], [far, near]):
        assert input_change_margin(time, gates, changes, EDGE, 0.9) == pytest.approx(0.22e-9, abs=2e-12)


def test_gate_that_never_opens_fails():
    time = numpy.arange(0, PERIOD, 1e-12)
    with pytest.raises(ValueError, match="never opens"):
        input_change_margin(time, numpy.zeros_like(time), [1e-9], EDGE, 0.9)


def test_change_before_any_sampling_fails():
    time, ph1sb = record([2e-9], [3e-9])
    with pytest.raises(ValueError, match="no sampling instant"):
        input_change_margin(time, ph1sb, [1e-9], EDGE, 0.9)


@pytest.mark.parametrize("changes", [None, [], [numpy.nan]])
def test_missing_or_garbled_changes_fail(changes):
    time, ph1sb = record([1e-9], [2.5e-9])
    with pytest.raises(ValueError):
        input_change_margin(time, ph1sb, changes, EDGE, 0.9)


def test_unequal_lengths_fail():
    time, ph1sb = record([1e-9], [2.5e-9])
    with pytest.raises(ValueError, match="lengths differ"):
        input_change_margin(time, ph1sb[:-5], [1.5e-9], EDGE, 0.9)


# ---------------------------------------------------------------- sampling instants
def test_instants_one_a_window_at_the_threshold():
    opens = [1.0e-9 + k * PERIOD + k * 10e-12 for k in range(4)]
    closes = [2.5e-9 + k * PERIOD for k in range(4)]
    time, ph1eb = record(opens, closes)
    starts = [k * PERIOD for k in range(4)]
    # The 20 ps edges centred on each opening cross 0.9 V at its centre
    # and 1.35 V 5 ps after it.
    assert sampling_instants(time, ph1eb, 0.9, starts, PERIOD) == pytest.approx(opens, abs=1e-12)
    later = sampling_instants(time, ph1eb, 1.35, starts, PERIOD)
    assert later == pytest.approx([t + 5e-12 for t in opens], abs=1e-12)


def test_instants_follow_the_order_of_the_windows():
    opens = [1.0e-9 + k * PERIOD for k in range(4)]
    closes = [2.5e-9 + k * PERIOD for k in range(4)]
    time, ph1eb = record(opens, closes)
    starts = [3 * PERIOD, 1 * PERIOD]
    assert sampling_instants(time, ph1eb, 0.9, starts, PERIOD) == pytest.approx([opens[3], opens[1]], abs=1e-12)


def test_window_without_an_edge_fails():
    time, ph1eb = record([1e-9], [2.5e-9])
    with pytest.raises(ValueError, match="0 rising crossings"):
        sampling_instants(time, ph1eb, 0.9, [PERIOD], PERIOD)


def test_ringing_gate_fails():
    time, ph1eb = record([1e-9, 1.3e-9], [1.2e-9, 2.5e-9])
    with pytest.raises(ValueError, match="2 rising crossings"):
        sampling_instants(time, ph1eb, 0.9, [0.0], PERIOD)


@pytest.mark.parametrize("starts, period", [(None, PERIOD), ([numpy.nan], PERIOD), ([0.0], 0.0),
                                            ([0.0], -PERIOD)])
def test_missing_or_garbled_windows_fail(starts, period):
    time, ph1eb = record([1e-9], [2.5e-9])
    with pytest.raises(ValueError):
        sampling_instants(time, ph1eb, 0.9, starts, period)


def test_gate_of_another_length_fails():
    time, ph1eb = record([1e-9], [2.5e-9])
    with pytest.raises(ValueError, match="lengths differ"):
        sampling_instants(time, ph1eb[:-3], 0.9, [0.0], PERIOD)
