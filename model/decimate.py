"""sinc2 decimation of the modulator's bitstream over each chop half, and the reading of a conversion."""

import numpy as np

CHOP_CYCLES = 2500
FIELDS = ("bit", "chop", "valid")


class StreamError(ValueError):
    pass


def sinc2(bits):
    """The sinc2 (triangular) weighted mean of one half's bits."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or len(bits) < 2:
        raise StreamError(f"a half needs at least two bits, not {bits.shape}")
    count = len(bits)
    index = np.arange(count)
    weights = np.minimum(index + 1, count - index)
    return float(np.dot(weights, bits) / weights.sum())


def _columns(stream):
    names = getattr(getattr(stream, "dtype", None), "names", None) or ()
    absent = [name for name in FIELDS if name not in names]
    if absent:
        raise StreamError(f"the stream has no field {', '.join(absent)}")
    columns = {}
    for name in FIELDS:
        column = np.asarray(stream[name])
        if column.ndim != 1:
            raise StreamError(f"the field {name} is not one value a drive cycle")
        if not np.all(np.isin(column, (0, 1))):
            raise StreamError(f"the field {name} holds a value other than 0 or 1")
        columns[name] = column.astype(int)
    if len(columns["bit"]) == 0:
        raise StreamError("the stream is empty")
    return columns


def split(stream, chop_cycles=CHOP_CYCLES):
    """The valid bits of each chop half, as (chop state, bits), in order.

    A half is a run of drive cycles in one chop state. The cycle held in reset at an inversion
    carries valid = 0 and is left out, whichever state it is labelled with; a cycle without a
    valid bit anywhere else means that the stream is garbled. Every half must hold chop_cycles
    cycles, one of which may be that reset cycle, so a stream cut short fails here.
    """
    columns = _columns(stream)
    chop, valid, bit = columns["chop"], columns["valid"], columns["bit"]
    boundaries = np.nonzero(np.diff(chop))[0] + 1
    starts = np.concatenate(([0], boundaries))
    ends = np.concatenate((boundaries, [len(chop)]))

    halves = []
    for number, (start, end) in enumerate(zip(starts, ends)):
        inside = valid[start:end]
        stray = np.nonzero(inside == 0)[0]
        allowed = set()
        if number > 0:
            allowed.add(0)
        if number < len(starts) - 1:
            allowed.add(end - start - 1)
        if len(stray) > 1 or any(int(index) not in allowed for index in stray):
            raise StreamError(f"half {number} (cycles {start} to {end - 1}) has a cycle without a valid bit "
                              f"away from an inversion")
        count = int(inside.sum())
        if count not in (chop_cycles - 1, chop_cycles) or end - start > chop_cycles + 1:
            raise StreamError(f"half {number} holds {count} valid bits in {end - start} cycles, and "
                              f"{chop_cycles} cycles with at most one reset cycle were expected")
        halves.append((int(chop[start]), bit[start:end][inside == 1]))
    return halves


def half_means(stream, chop_cycles=CHOP_CYCLES):
    """Each half's sinc2 mean, with chop-state-1 halves read as 1 - mean, as (chop state, value)."""
    result = []
    for state, bits in split(stream, chop_cycles):
        mean = sinc2(bits)
        result.append((state, 1.0 - mean if state else mean))
    return result


def reading(stream, chop_cycles=CHOP_CYCLES):
    """The bitstream mean of a 10 ms conversion: the average of its two halves, one in each chop state."""
    halves = half_means(stream, chop_cycles)
    states = sorted(state for state, _ in halves)
    if states != [0, 1]:
        raise StreamError(f"a conversion is one half in each chop state, and this stream holds states {states}")
    return float(np.mean([value for _, value in halves]))
