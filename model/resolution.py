"""Noise of a conversion from .noise densities: folding by the demodulator, flicker fits, and the decimator's weights."""

import math

import numpy as np

from model import decimate


class NoiseError(ValueError):
    pass


def harmonic_weight(order):
    """Share of the noise power at harmonic n of the drive that a square-wave demodulator folds to baseband."""
    return 8 / (order ** 2 * math.pi ** 2)


def folded_density(frequencies, densities, drive_hz, transfers=None):
    """One-sided baseband density (per sqrt(Hz)) of a square-wave demodulated noise, from its densities
    at the odd harmonics of the drive.

    The frequencies must be exactly the odd harmonics 1, 3, 5 ... N. A white density comes back
    unchanged; above N nothing is added, since the weights of the harmonics that remain are left out.
    transfers, where given, is at each harmonic the share of a current at the virtual ground that
    reaches C_int, and scales that harmonic's density.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != densities.shape or len(frequencies) == 0:
        raise NoiseError("frequencies and densities must be two lists of one length")
    if not (np.all(np.isfinite(densities)) and np.all(densities >= 0)):
        raise NoiseError("a noise density is negative or not a finite number")
    if transfers is not None:
        transfers = np.abs(np.asarray(transfers, dtype=float))
        if transfers.shape != densities.shape or not np.all(np.isfinite(transfers)):
            raise NoiseError("every harmonic needs one finite transfer")
        densities = densities * transfers
    orders = frequencies / drive_hz
    expected = np.arange(1, 2 * len(frequencies), 2)
    if not np.allclose(orders, expected, rtol=0, atol=1e-6):
        raise NoiseError(f"the densities are not at the odd harmonics 1 to {expected[-1]} of {drive_hz:g} Hz")
    power = np.sum([harmonic_weight(order) * density ** 2 for order, density in zip(expected, densities)])
    return math.sqrt(power)


def flicker_fit(frequencies, densities):
    """White density and 1/f corner of S(f) = white^2 (1 + corner/f), by least squares on S(f)*f."""
    frequencies = np.asarray(frequencies, dtype=float)
    power = np.asarray(densities, dtype=float) ** 2
    if frequencies.ndim != 1 or frequencies.shape != power.shape or len(frequencies) < 2:
        raise NoiseError("a flicker fit needs at least two frequencies, each with its density")
    if not (np.all(np.isfinite(power)) and np.all(frequencies > 0)):
        raise NoiseError("a density or frequency is not a finite positive number")
    slope, intercept = np.polyfit(frequencies, power * frequencies, 1)
    if slope <= 0:
        raise NoiseError("the fitted white level is not positive")
    return math.sqrt(slope), max(intercept / slope, 0.0)


def conversion_weights(chop_cycles=decimate.CHOP_CYCLES):
    """Per drive cycle, the weight of its bit in a conversion's reading, and the sign with which a
    disturbance that does not follow the drive reaches the reading (+1 in the first half, -1 in the
    second, whose first cycle is the reset cycle)."""
    halves = []
    for count in (chop_cycles, chop_cycles - 1):
        index = np.arange(count)
        triangle = np.minimum(index + 1, count - index).astype(float)
        halves.append(triangle / triangle.sum() / 2)
    weights = np.concatenate([halves[0], [0.0], halves[1]])
    signs = np.concatenate([np.ones(chop_cycles), [0.0], -np.ones(chop_cycles - 1)])
    return weights, signs


def white_rms(density, cycle_s, chop_cycles=decimate.CHOP_CYCLES):
    """rms of a conversion's reading for a white one-sided density that each drive cycle averages."""
    weights, _ = conversion_weights(chop_cycles)
    return density * math.sqrt(np.sum(weights ** 2) / (2 * cycle_s))


def flicker_rms(white, corner_hz, cycle_s, chop_cycles=decimate.CHOP_CYCLES, points=1 << 20):
    """rms of a conversion's reading for the 1/f part (white^2 * corner/f) of a density that the
    drive inversion cancels at dc, integrated up to half the drive rate on a grid of fs/points.

    Below the first grid frequency the inversion leaves a response that falls as f^2, so the
    part left out is far below the rest.
    """
    if corner_hz == 0:
        return 0.0
    weights, signs = conversion_weights(chop_cycles)
    response = np.abs(np.fft.rfft(weights * signs, n=points))[1:]
    frequencies = np.arange(1, len(response) + 1) / (points * cycle_s)
    response *= np.abs(np.sinc(frequencies * cycle_s))
    step = 1 / (points * cycle_s)
    return math.sqrt(np.sum(white ** 2 * corner_hz / frequencies * response ** 2) * step)


def rms_with_uncertainty(readings):
    """Sample standard deviation of the readings and its standard error, for at least 20 of them."""
    readings = np.asarray(readings, dtype=float)
    if readings.ndim != 1 or len(readings) < 20:
        raise NoiseError(f"{readings.size} readings are too few for an rms")
    if not np.all(np.isfinite(readings)):
        raise NoiseError("a reading is not a finite number")
    rms = float(np.std(readings, ddof=1))
    return rms, rms / math.sqrt(2 * (len(readings) - 1))
