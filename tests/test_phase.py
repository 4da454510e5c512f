import math
from pathlib import Path

import numpy as np
import pytest

from model import phase

CASES = Path(__file__).parent / "cases"
PERIOD = 2e-6


def sine(phi_deg, frequency=1 / PERIOD, start=0.3e-6, periods=6, points_per_period=400):
    time = np.linspace(0, periods * PERIOD, periods * points_per_period + 1)
    return time, 3e-6 * np.sin(2 * math.pi * frequency * (time - start) + math.radians(phi_deg)) + 1e-6


def square(rise, high_share, edge=10e-9, periods=8, step=1e-9):
    """A trapezoidal clock as the simulator would give it: its corners are sample points."""
    corners = []
    for period in range(-1, periods + 1):
        start = rise + period * PERIOD
        fall = start + high_share * PERIOD
        corners += [(start - edge / 2, 0), (start + edge / 2, 1.8), (fall - edge / 2, 1.8), (fall + edge / 2, 0)]
    corner_times, corner_levels = np.array(corners).T
    time = np.union1d(np.arange(0, periods * PERIOD + step / 2, step), corner_times)
    time = time[(time >= 0) & (time <= periods * PERIOD)]
    return time, np.interp(time, corner_times, corner_levels)


def test_sine_of_known_phase():
    time, current = sine(30.0)
    edges = 0.3e-6 + PERIOD * np.arange(6)
    assert phase.fundamental_phase(time, current, edges, PERIOD) == pytest.approx(30.0, abs=0.05)


def test_edges_found_on_a_square_reference():
    time, current = sine(-14.1)
    reference = np.interp(time, *square(0.3e-6, 0.25))
    rising = phase.crossings(time, reference, 0.9, rising=True)
    assert phase.fundamental_phase(time, current, rising, PERIOD) == pytest.approx(-14.1, abs=0.05)

    # the falling edges of a 25 % reference lie a quarter period later, so the current leads them less
    falling = phase.crossings(time, reference, 0.9, rising=False)
    assert phase.fundamental_phase(time, current, falling, PERIOD) == pytest.approx(-14.1 + 90.0, abs=0.05)


def test_doubled_frequency_is_refused():
    time, current = sine(30.0, frequency=2 / PERIOD)
    edges = 0.3e-6 + PERIOD * np.arange(6)
    with pytest.raises(phase.MeasurementError, match="fundamental"):
        phase.fundamental_phase(time, current, edges, PERIOD)


def test_square_wave_rising_on_the_edge_reads_zero():
    time, drive = square(0.5e-6, 0.5)
    edges = phase.crossings(time, drive, 0.9)
    assert phase.fundamental_phase(time, drive, edges, PERIOD) == pytest.approx(0.0, abs=0.001)


def test_edge_delay_finer_than_the_samples():
    # a 1.3 ns delay between the samples of a 1 ns grid, which a coarse resampling would miss
    edges = 0.5e-6 + PERIOD * np.arange(7)
    time, delayed = square(0.5e-6 + 1.3e-9, 0.5, edge=0.3e-9)
    assert phase.fundamental_phase(time, delayed, edges, PERIOD) == pytest.approx(-360 * 1.3e-9 / PERIOD, abs=0.002)


def test_truncated_waveform_fails():
    columns = phase.read_columns(CASES / "truncated_current.txt", ["current"])
    with pytest.raises(phase.MeasurementError, match="whole periods"):
        phase.fundamental_phase(columns["time"], columns["current"], [0.0, PERIOD], PERIOD)


def test_garbled_file_fails():
    with pytest.raises(phase.MeasurementError):
        phase.read_columns(CASES / "garbled_current.txt", ["current"])


def test_not_a_number_fails():
    time, current = sine(10.0)
    current[100] = np.nan
    with pytest.raises(phase.MeasurementError, match="finite"):
        phase.fundamental_phase(time, current, [0.3e-6, 2.3e-6], PERIOD)


def test_worst_slope_in_both_orders():
    points = [(1.6, -0.30), (1.8, -0.26), (2.0, -0.25)]
    expected = (pytest.approx(0.2), 1.6, 1.8)
    assert phase.worst_slope(points) == expected
    assert phase.worst_slope(points[::-1]) == expected
    assert phase.worst_slope([(2.0, -0.25), (1.6, -0.30), (1.8, -0.26)]) == expected


def test_worst_slope_picks_the_larger_of_unequal_slopes():
    assert phase.worst_slope([(1.6, 0.0), (2.0, 0.1), (1.8, 0.09)])[0] == pytest.approx(0.45)
    assert phase.worst_slope([(1.8, 0.09), (2.0, 0.1), (1.6, 0.0)])[0] == pytest.approx(0.45)


def test_edge_skew_sign_and_size():
    step = 125e-9
    early = np.array([0.0, 2e-6, 4e-6])
    late = early + 3 * step + 2e-9
    assert phase.edge_skew(late, early, step) == pytest.approx(2e-9)
    assert phase.edge_skew(early + 5 * step - 4e-9, early, step) == pytest.approx(-4e-9)


def test_least_gap_takes_the_shortest_in_any_order():
    reference_falls = [1.375e-6, 3.625e-6, 5.375e-6]
    sample_falls = [1.75e-6, 3.75e-6, 5.75e-6]
    assert phase.least_gap(reference_falls, sample_falls) == pytest.approx(125e-9)
    assert phase.least_gap(reference_falls[::-1], sample_falls[::-1]) == pytest.approx(125e-9)


def test_least_gap_needs_an_earlier_edge():
    with pytest.raises(phase.MeasurementError):
        phase.least_gap([2e-6], [1e-6])


def gate(rises, width, rise_time, fall_time, high=1.6, stop=None, step=0.05e-9):
    """A switch gate as the simulator would give it: linear ramps whose corners are sample points."""
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise, 0.0), (rise + rise_time, high), (rise + width, high), (rise + width + fall_time, 0.0)]
    stop = corners[-1][0] + 10e-9 if stop is None else stop
    corner_times, corner_levels = np.array(corners).T
    time = np.union1d(np.arange(0, stop, step), corner_times[corner_times <= stop])
    return time, np.interp(time, corner_times, corner_levels)


def test_level_edges_on_slow_ramps():
    # 1.3 V of a 1.6 V swing: 13/16 of the way up a rise, 3/16 of the way down a fall
    rises = 100e-9 + PERIOD * np.arange(3)
    time, values = gate(rises, 1e-6, rise_time=1.6e-9, fall_time=0.8e-9)
    rising, falling = phase.level_edges(time, values, 1.3, 3)
    assert rising == pytest.approx(rises + 1.3e-9, abs=1e-15)
    assert falling == pytest.approx(rises + 1e-6 + 0.15e-9, abs=1e-15)


def test_level_edges_of_a_truncated_gate_fail():
    rises = 100e-9 + PERIOD * np.arange(3)
    time, values = gate(rises, 1e-6, 0.2e-9, 0.2e-9, stop=rises[-1] + 0.5e-6)
    with pytest.raises(phase.MeasurementError, match="3 rising and 2 falling"):
        phase.level_edges(time, values, 0.8, 3)


def test_level_edges_of_a_glitch_fail():
    time, values = gate([100e-9, 2.1e-6], 1e-6, 0.2e-9, 0.2e-9)
    values[np.argmin(abs(time - 0.6e-6))] = 0.0
    with pytest.raises(phase.MeasurementError, match="expected"):
        phase.level_edges(time, values, 0.8, 2)


def test_level_edges_of_a_garbled_gate_fail():
    time, values = gate([100e-9, 2.1e-6], 1e-6, 0.2e-9, 0.2e-9)
    values[40] = np.inf
    with pytest.raises(phase.MeasurementError, match="finite"):
        phase.level_edges(time, values, 0.8, 2)


def test_window_skew_is_the_shift_of_the_middle():
    step = 125e-9
    starts = PERIOD * np.arange(4)
    drive = [(starts + 1e-9, starts + 8 * step + 1.4e-9)]
    # rising 2 ns and falling 5 ns late on the grid: the middle is 3.5 ns late, less the drive's 1.2 ns
    switch = [(starts + 5 * step + 2e-9, starts + 13 * step + 5e-9)]
    assert phase.window_skew(switch, drive, step) == pytest.approx(2.3e-9, abs=1e-15)
    assert phase.window_skew(drive, switch, step) == pytest.approx(-2.3e-9, abs=1e-15)


def test_window_skew_averages_every_window():
    step = 125e-9
    starts = PERIOD * np.arange(4)
    drive = [(starts, starts + 8 * step), (starts + 8 * step + 0.2e-9, starts + 16 * step + 0.2e-9)]
    straight = (starts + 5 * step + 1e-9, starts + 13 * step + 1e-9)
    crossed = (starts + 13 * step + 3e-9, starts + 21 * step + 3e-9)
    assert phase.window_skew([straight, crossed], drive, step) == pytest.approx(1.9e-9, abs=1e-15)
    assert phase.window_skew([crossed, straight], drive[::-1], step) == pytest.approx(1.9e-9, abs=1e-15)


def test_switching_level_leaves_the_middle_of_even_edges():
    # equal ramps move the rising crossing later and the falling one earlier by the same time
    step = 125e-9
    rises = 0.1e-6 + PERIOD * np.arange(3)
    time, values = gate(rises, 8 * step, 1e-9, 1e-9)
    drive = [phase.level_edges(time, values, 0.8, 3)]
    switch = [phase.level_edges(time, values, 1.3, 3)]
    assert switch[0][0][0] - drive[0][0][0] == pytest.approx(0.3125e-9, abs=1e-15)
    assert phase.window_skew(switch, drive, step) == pytest.approx(0.0, abs=1e-15)

    # a rise twice as slow as the fall moves the middle by half the difference of the delays
    time, values = gate(rises, 8 * step, 2e-9, 1e-9)
    switch = [phase.level_edges(time, values, 1.3, 3)]
    drive = [phase.level_edges(time, values, 0.8, 3)]
    assert phase.window_skew(switch, drive, step) == pytest.approx((0.625e-9 - 0.3125e-9) / 2, abs=1e-15)
