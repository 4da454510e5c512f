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
