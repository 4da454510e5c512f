import math

import numpy as np
import pytest

from model import trim

# x and the ideal modulator's mean at tt, -40, 27 and 125 C, from the hand calculation of the
# bridge table in the architecture's section "Bridge and phase"
TABLE = [(0.949, 0.416), (1.005, 0.470), (1.101, 0.553), (1.244, 0.662), (0.724, 0.145)]


def test_ideal_mean_matches_the_bridge_table():
    for x, mu in TABLE:
        assert trim.ideal_mean(x) == pytest.approx(mu, abs=1.5e-3)


def test_balance_point_and_direction():
    # at x = 1 the fundamental is in phase with the drive, halfway between the references, and the
    # third harmonic's lag pulls the mean below one half; a larger x lags more and reads higher
    assert 0.45 < trim.ideal_mean(1.0) < 0.48
    assert trim.ideal_mean(1.1) > trim.ideal_mean(1.0)


def test_inverse_of_the_ideal_mean():
    x = np.array([0.72, 0.95, 1.0, 1.1, 1.44])
    assert trim.x_from_mean(trim.ideal_mean(x)) == pytest.approx(x, abs=1e-9)
    assert trim.x_from_mean(0.470) == pytest.approx(1.005, abs=1e-3)


def test_nominal_mapping_round_trip():
    temps = np.array([-40.0, 27.0, 85.0, 125.0])
    assert trim.nominal_temperature(trim.nominal_x(temps)) == pytest.approx(temps, abs=1e-9)
    assert trim.nominal_x(27) == pytest.approx(2 * math.pi * 500e3 * 64e3 * 5e-12)
    # below the quadratic's least value, TC1 alone
    low = 0.7 * trim.X_NOMINAL
    assert trim.nominal_temperature(low) == pytest.approx(27 - 0.3 / trim.TC1)


def test_two_point_trim_of_a_linear_bridge_is_exact():
    # x linear in temperature, with a 30 % process shift that the trim removes
    temps = np.array([-40.0, 0.0, 25.0, 60.0, 85.0, 125.0])
    x = 1.3 * (1 + 9e-4 * (temps - 27))
    mu = trim.ideal_mean(x)
    fit = trim.TwoPoint.from_means(mu[2], mu[4], coefficients=(0.0,))
    assert fit.temperature(mu) == pytest.approx(temps, abs=1e-4)


def test_polynomial_keeps_the_trim_points():
    temps = np.array([25.0, 85.0])
    assert trim.correction(temps, (0.01, -0.02, 0.003)) == pytest.approx([0.0, 0.0], abs=1e-12)
    # at 55 C the polynomial in (t - 55)/100 is its constant term alone
    assert trim.correction(55.0, (0.01, 5.0)) == pytest.approx(-900 * 0.01)


def test_slope_of_the_trimmed_reading():
    temps = np.array([25.0, 85.0])
    mu = trim.ideal_mean(trim.nominal_x(temps))
    fit = trim.TwoPoint.from_means(mu[0], mu[1], coefficients=(0.0,))
    assert fit.slope(float(mu.mean())) == pytest.approx(60 / (mu[1] - mu[0]), rel=0.02)


def test_peak_error_in_both_orders():
    temps = [-40.0, 25.0, 125.0]
    assert trim.peak_error(temps, [-40.5, 25.1, 125.9]) == (pytest.approx(0.9), 125.0)
    assert trim.peak_error(temps[::-1], [125.9, 25.1, -40.5]) == (pytest.approx(0.9), 125.0)
    assert trim.peak_error(temps, [-41.2, 25.1, 125.9]) == (pytest.approx(-1.2), -40.0)
    assert trim.peak_error(temps[::-1], [125.9, 25.1, -41.2]) == (pytest.approx(-1.2), -40.0)


def test_bad_input_fails():
    for mu in (0.0, 1.0, 1.2, -0.1, float("nan")):
        with pytest.raises(trim.TrimError):
            trim.x_from_mean(mu)
    with pytest.raises(trim.TrimError, match="same x"):
        trim.TwoPoint(1.0, 1.0, (0.0,))
    with pytest.raises(trim.TrimError, match="one length"):
        trim.peak_error([25.0, 85.0], [25.0])
    with pytest.raises(trim.TrimError, match="finite"):
        trim.peak_error([25.0, 85.0], [25.0, float("inf")])
