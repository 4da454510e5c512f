import numpy as np
import pytest

from model import decimate

HALF = 2500
RECORD = np.dtype([("bit", "i1"), ("chop", "i1"), ("valid", "i1")])


def stream(first, second, reset_label=1):
    """Two halves as the logic gives them: the second starts with a reset cycle that has no valid bit."""
    rows = np.zeros(len(first) + 1 + len(second), dtype=RECORD)
    rows["bit"][:len(first)] = first
    rows["bit"][len(first) + 1:] = second
    rows["chop"][len(first) + 1:] = 1
    rows["chop"][len(first)] = reset_label
    rows["valid"] = 1
    rows["valid"][len(first)] = 0
    return rows


def pattern(mean, count, seed):
    """A first-order delta-sigma stream of the given mean, started at a seeded phase."""
    state = np.random.default_rng(seed).random()
    bits = np.empty(count, dtype=int)
    for index in range(count):
        state += mean
        bits[index] = state >= 1
        state -= bits[index]
    return bits


def test_constant_stream():
    assert decimate.sinc2(np.full(HALF, 0.3)) == pytest.approx(0.3, abs=1e-12)
    rows = stream(np.ones(HALF, dtype=int), np.zeros(HALF - 1, dtype=int))
    assert decimate.reading(rows) == pytest.approx(1.0, abs=1e-12)


def test_ramp_reads_its_middle():
    ramp = np.linspace(0.2, 0.6, HALF - 1)
    assert decimate.sinc2(ramp) == pytest.approx(0.4, abs=1e-12)
    # a triangular window, not a flat one: a step late in the half counts less than its share
    step = np.r_[np.zeros(HALF - 250), np.ones(250)]
    assert decimate.sinc2(step) == pytest.approx(250 * 251 / 2 / (1250 * 1251), rel=1e-12)


def test_inverted_half_is_read_as_one_less_its_mean():
    first = pattern(0.47, HALF, seed=1)
    second = pattern(1 - 0.47, HALF - 1, seed=2)
    halves = decimate.half_means(stream(first, second))
    assert [state for state, _ in halves] == [0, 1]
    for _, value in halves:
        assert value == pytest.approx(0.47, abs=2e-3)
    assert decimate.reading(stream(first, second)) == pytest.approx(0.47, abs=1e-3)

    # a residual error that does not follow the drive cancels between the halves
    skewed = decimate.reading(stream(pattern(0.48, HALF, 3), pattern(1 - 0.46, HALF - 1, 4)))
    assert skewed == pytest.approx(0.47, abs=1e-3)


def test_reset_cycle_labelled_with_either_state():
    first, second = pattern(0.3, HALF, 5), pattern(0.7, HALF - 1, 6)
    assert decimate.reading(stream(first, second, reset_label=0)) == \
        pytest.approx(decimate.reading(stream(first, second, reset_label=1)), abs=1e-12)


def test_truncated_stream_fails():
    rows = stream(pattern(0.5, HALF, 7), pattern(0.5, HALF - 1, 8))
    with pytest.raises(decimate.StreamError, match="valid bits"):
        decimate.reading(rows[:-10])
    with pytest.raises(decimate.StreamError, match="chop state"):
        decimate.reading(rows[:HALF])


def test_garbled_stream_fails():
    rows = stream(pattern(0.5, HALF, 9), pattern(0.5, HALF - 1, 10))

    lost = rows.copy()
    lost["valid"][700] = 0
    with pytest.raises(decimate.StreamError, match="away from an inversion"):
        decimate.reading(lost)

    stray = rows.copy()
    stray["bit"][30] = 2
    with pytest.raises(decimate.StreamError, match="other than 0 or 1"):
        decimate.reading(stray)

    flipped = rows.copy()
    flipped["chop"][1000] = 1
    with pytest.raises(decimate.StreamError):
        decimate.reading(flipped)

    with pytest.raises(decimate.StreamError, match="no field"):
        decimate.reading(np.zeros(HALF, dtype=[("bit", "i1"), ("valid", "i1")]))

    with pytest.raises(decimate.StreamError, match="empty"):
        decimate.reading(np.zeros(0, dtype=RECORD))
