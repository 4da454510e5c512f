"""Phase and edge measurements on simulated waveforms."""

import itertools
import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasurementError(f"time and values differ in shape: {time.shape} against {values.shape}")
    if len(time) < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("the waveform holds a value that is not a finite number")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("the time axis runs backwards")
    return time, values


def crossings(time, values, level, rising=True):
    """Times at which the waveform crosses level, rising or falling, by linear interpolation."""
    time, values = _checked(time, values)
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = values[index], values[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def _period(time, values, start, period):
    """The samples within one period from start, with its two ends interpolated."""
    inside = (time > start) & (time < start + period)
    ends = [start, start + period]
    return (np.concatenate(([ends[0]], time[inside], [ends[1]])),
            np.concatenate(([np.interp(ends[0], time, values)], values[inside], [np.interp(ends[1], time, values)])))


def fundamental_phase(time, values, edges, period, min_periods=2):
    """Phase in degrees of the waveform's fundamental against the edges.

    The answer is phi for a fundamental A*sin(2*pi*(t - edge)/period + phi), so a
    square wave that rises on the edges reads 0. Only edges followed by a whole
    period of data count, and their phasors are averaged. The Fourier integral is
    taken exactly on the piecewise-linear waveform, so a sharp edge between two
    samples is placed where the simulator put it.
    """
    time, values = _checked(time, values)
    if period <= 0:
        raise MeasurementError(f"the period must be positive, not {period}")
    whole = [edge for edge in np.asarray(edges, dtype=float) if edge >= time[0] and edge + period <= time[-1]]
    if len(whole) < min_periods:
        raise MeasurementError(
            f"the waveform holds {len(whole)} whole periods after a reference edge, and {min_periods} are needed "
            f"(data from {time[0]:.4g} s to {time[-1]:.4g} s, period {period:.4g} s)")

    phasors, powers = [], []
    for edge in whole:
        moments, samples = _period(time, values, edge, period)
        angle = 2 * math.pi * (moments - edge) / period
        width = np.diff(angle)
        keep = width > 0
        start, end, width = angle[:-1][keep], angle[1:][keep], width[keep]
        level = samples[:-1][keep]
        slope = np.diff(samples)[keep] / width
        first, last = np.exp(-1j * start), np.exp(-1j * end)
        integral = level * 1j * (last - first) + slope * (1j * width * last + last - first)
        phasors.append(np.sum(integral) / math.pi)
        mean = np.sum(width * (level + slope * width / 2)) / (2 * math.pi)
        square = np.sum(width * (level ** 2 + level * slope * width + slope ** 2 * width ** 2 / 3)) / (2 * math.pi)
        powers.append(max(square - mean ** 2, 0.0))

    phasor = np.mean(phasors)
    rms = math.sqrt(np.mean(powers))
    if rms == 0 or abs(phasor) / math.sqrt(2) < 0.1 * rms:
        raise MeasurementError("the waveform has almost nothing at the fundamental, so its phase means nothing "
                               "(a wrong period, or a signal at another frequency)")
    # a sine of phase phi has the phasor -1j*exp(1j*phi)
    return math.degrees(math.atan2(phasor.real, -phasor.imag))


def edge_skew(late_edges, early_edges, step):
    """Mean time by which each late edge follows the nearest early edge before it, less whole steps.

    Edges of two clocks that are meant to be a whole number of CLK periods (step) apart give
    their skew; a positive answer means the late clock lags its nominal place.
    """
    late_edges = np.asarray(late_edges, dtype=float)
    early_edges = np.sort(np.asarray(early_edges, dtype=float))
    if len(late_edges) == 0 or len(early_edges) == 0:
        raise MeasurementError("no edges to compare")
    skews = []
    for edge in late_edges:
        before = early_edges[early_edges <= edge + step / 2]
        if len(before) == 0:
            continue
        gap = edge - before[-1]
        skews.append(gap - round(gap / step) * step)
    if not skews:
        raise MeasurementError("no late edge has an early edge before it")
    return float(np.mean(skews))


def level_edges(time, values, level, count):
    """Rising and falling crossings of level, exactly count of each, or an error.

    A waveform cut short or holding a stray glitch gives another count, and its edges would
    pair with the wrong neighbours.
    """
    rising = crossings(time, values, level, rising=True)
    falling = crossings(time, values, level, rising=False)
    if len(rising) != count or len(falling) != count:
        raise MeasurementError(f"{len(rising)} rising and {len(falling)} falling crossings of {level:.4g} V, "
                               f"and {count} of each were expected")
    return rising, falling


def window_skew(late_windows, early_windows, step):
    """Time by which the middles of the late windows follow those of the early ones, less whole steps.

    Each argument is a list of (rising, falling) edge pairs on one grid of step, such as a
    switch gate's crossings of its switching level. Every edge set is referred to the first early
    rising set, and a window's middle is the mean of its rising and falling offsets.
    """
    if not late_windows or not early_windows:
        raise MeasurementError("no windows to compare")
    grid = early_windows[0][0]

    def middle(windows):
        return np.mean([edge_skew(edges, grid, step) for pair in windows for edges in pair])

    return float(middle(late_windows) - middle(early_windows))


def least_gap(early_edges, late_edges):
    """The shortest time from a late edge back to the last early edge before it.

    Late edges with no early edge before them are skipped; if none is left, that is an error.
    """
    early_edges = np.sort(np.asarray(early_edges, dtype=float))
    gaps = []
    for edge in np.asarray(late_edges, dtype=float):
        before = early_edges[early_edges <= edge]
        if len(before):
            gaps.append(edge - before[-1])
    if not gaps:
        raise MeasurementError("no late edge has an early edge before it")
    return float(min(gaps))


def worst_slope(points):
    """The steepest change between any two (supply, value) points, as (slope, lower supply, higher supply).

    The slope is taken as an absolute value per unit of supply, so the order of the points does not matter.
    """
    points = sorted((float(supply), float(value)) for supply, value in points)
    if len(points) < 2:
        raise MeasurementError("a slope needs at least two points")
    worst = None
    for (low, first), (high, second) in itertools.combinations(points, 2):
        if high == low:
            raise MeasurementError(f"two points at the same supply, {low}")
        slope = abs(second - first) / (high - low)
        if worst is None or slope > worst[0]:
            worst = (slope, low, high)
    return worst


def read_columns(path, names):
    """Columns of an ngspice wrdata file (time, value pairs), by the names given for its vectors."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"can't read {path}: {error}") from None
    if table.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path} has {table.shape[1]} columns, and {2 * len(names)} were expected for {names}")
    columns = {"time": table[:, 0]}
    columns.update({name: table[:, 2 * i + 1] for i, name in enumerate(names)})
    return columns
