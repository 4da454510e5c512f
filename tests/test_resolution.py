import math

import numpy as np
import pytest

from model import resolution

DRIVE = 500e3


def test_white_density_folds_to_itself():
    orders = np.arange(1, 2001, 2)
    folded = resolution.folded_density(orders * DRIVE, np.full(len(orders), 3e-13), DRIVE)
    assert folded == pytest.approx(3e-13, rel=1e-3)


def test_fundamental_alone_takes_eight_over_pi_squared():
    densities = np.zeros(5)
    densities[0] = 1.0
    folded = resolution.folded_density(DRIVE * np.arange(1, 10, 2), densities, DRIVE)
    assert folded ** 2 == pytest.approx(8 / math.pi ** 2)
    # the third harmonic counts a ninth as much
    densities = np.zeros(5)
    densities[1] = 1.0
    assert resolution.folded_density(DRIVE * np.arange(1, 10, 2), densities, DRIVE) ** 2 == \
        pytest.approx(8 / (9 * math.pi ** 2))


def test_single_pole_transfer_folds_to_its_closed_form():
    # sum over odd n of 8/(pi^2 n^2) / (1 + (a n)^2) = 1 - (2a/pi) tanh(pi/(2a))
    pole = 0.1
    orders = np.arange(1, 4001, 2)
    transfers = 1 / np.sqrt(1 + (pole * orders) ** 2)
    folded = resolution.folded_density(orders * DRIVE, np.ones(len(orders)), DRIVE, transfers)
    assert folded ** 2 == pytest.approx(1 - 2 * pole / math.pi * math.tanh(math.pi / (2 * pole)), rel=1e-6)


def test_transfer_scales_each_harmonic():
    orders = np.arange(1, 10, 2)
    transfers = np.array([1.0, 0.0, 2.0, 0.0, 0.0])
    folded = resolution.folded_density(orders * DRIVE, np.ones(5), DRIVE, transfers)
    assert folded ** 2 == pytest.approx(8 / math.pi ** 2 * (1 + 4 / 25))
    with pytest.raises(resolution.NoiseError, match="transfer"):
        resolution.folded_density(orders * DRIVE, np.ones(5), DRIVE, transfers[:4])


def test_wrong_frequencies_fail():
    with pytest.raises(resolution.NoiseError, match="odd harmonics"):
        resolution.folded_density(DRIVE * np.arange(1, 6), np.ones(5), DRIVE)
    with pytest.raises(resolution.NoiseError, match="odd harmonics"):
        resolution.folded_density(2 * DRIVE * np.arange(1, 10, 2), np.ones(5), DRIVE)
    with pytest.raises(resolution.NoiseError, match="one length"):
        resolution.folded_density(DRIVE * np.arange(1, 10, 2), np.ones(4), DRIVE)
    with pytest.raises(resolution.NoiseError, match="finite"):
        resolution.folded_density(DRIVE * np.arange(1, 6, 2), [1.0, float("nan"), 1.0], DRIVE)


def test_flicker_fit_recovers_white_and_corner():
    frequencies = np.array([10, 100, 1e3, 1e4])
    densities = 2e-9 * np.sqrt(1 + 700 / frequencies)
    white, corner = resolution.flicker_fit(frequencies, densities)
    assert white == pytest.approx(2e-9, rel=1e-6)
    assert corner == pytest.approx(700, rel=1e-6)
    with pytest.raises(resolution.NoiseError):
        resolution.flicker_fit([100.0], [1e-9])


def test_white_rms_of_a_conversion():
    # two triangles of about 2500 cycles, each half of the reading: sum of squares about 2 / (3 * 2500)
    weights, signs = resolution.conversion_weights(2500)
    assert weights.sum() == pytest.approx(1.0)
    assert (weights * signs).sum() == pytest.approx(0.0, abs=1e-12)
    assert np.sum(weights ** 2) == pytest.approx(2 / (3 * 2500), rel=2e-3)
    expected = 1e-12 * math.sqrt(2 / (3 * 2500) / (2 * 2e-6))
    assert resolution.white_rms(1e-12, 2e-6) == pytest.approx(expected, rel=2e-3)


def test_flicker_is_cancelled_at_dc_by_the_inversion():
    # a corner ten times higher gives sqrt(10) times the rms, and none without a corner
    low = resolution.flicker_rms(1e-9, 100, 2e-6)
    high = resolution.flicker_rms(1e-9, 1000, 2e-6)
    assert high == pytest.approx(math.sqrt(10) * low, rel=1e-6)
    assert resolution.flicker_rms(1e-9, 0, 2e-6) == 0
    # a finer grid reaches lower frequencies and changes little, because the inversion removes dc
    assert resolution.flicker_rms(1e-9, 1000, 2e-6, points=1 << 22) == pytest.approx(high, rel=0.01)


def test_rms_with_uncertainty():
    readings = np.random.default_rng(3).normal(0.5, 1e-6, 400)
    rms, uncertainty = resolution.rms_with_uncertainty(readings)
    assert rms == pytest.approx(1e-6, rel=0.1)
    assert uncertainty == pytest.approx(rms / math.sqrt(798))
    with pytest.raises(resolution.NoiseError, match="too few"):
        resolution.rms_with_uncertainty(readings[:10])
    with pytest.raises(resolution.NoiseError, match="finite"):
        resolution.rms_with_uncertainty(np.r_[readings, np.nan])
