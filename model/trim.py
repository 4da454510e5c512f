"""From the decimated bitstream mean to temperature: the ideal modulator's inverse and the two-point trim."""

import math

import numpy as np

# bridge and drive at the kit's nominal values, and the resistor's coefficients about T0
R_OHM = 64e3
C_F = 5e-12
DRIVE_HZ = 500e3
TC1 = 8.916e-4
TC2 = 8.443e-7
T0 = 27.0
X_NOMINAL = 2 * math.pi * DRIVE_HZ * R_OHM * C_F

# bit 1 selects the reference that lags the drive by 112.5 deg, bit 0 the one at 67.5 deg
LAG_BIT1_DEG = 112.5
LAG_BIT0_DEG = 67.5
HARMONICS = 2000
X_RANGE = (0.3, 3.0)

TRIM_LOW_C = 25.0
TRIM_HIGH_C = 85.0


class TrimError(ValueError):
    pass


def demodulated(x, lag_deg):
    """The mean of the bridge current times a square reference lagging a square drive by lag_deg.

    Per half, H(jx) = jx / (1 - x^2 + 3jx). Drive and reference are square waves, so harmonic n
    has weight 1/n from each and the sum runs over every odd n.
    """
    x = np.asarray(x, dtype=float)
    order = np.arange(1, 2 * HARMONICS, 2).reshape((-1,) + (1,) * x.ndim)
    response = 1j * order * x / (1 - (order * x) ** 2 + 3j * order * x)
    terms = np.abs(response) / order ** 2 * np.cos(np.angle(response) + order * math.radians(lag_deg))
    return terms.sum(axis=0)


def ideal_mean(x):
    """The bitstream mean that balances the two demodulated currents."""
    bit1 = demodulated(x, LAG_BIT1_DEG)
    bit0 = demodulated(x, LAG_BIT0_DEG)
    return bit0 / (bit0 - bit1)


def _checked_means(mu):
    mu = np.asarray(mu, dtype=float)
    if not np.all(np.isfinite(mu)):
        raise TrimError("a bitstream mean is not a finite number")
    if np.any(mu <= 0) or np.any(mu >= 1):
        raise TrimError("a bitstream mean lies at or beyond 0 or 1, where the loop has lost its balance")
    return mu


def x_from_mean(mu):
    """The bridge's x = omega*R*C that gives the mean on the ideal modulator, by bisection."""
    mu = _checked_means(mu)
    low = np.full(mu.shape, X_RANGE[0])
    high = np.full(mu.shape, X_RANGE[1])
    for _ in range(60):
        middle = (low + high) / 2
        above = ideal_mean(middle) > mu
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    x = (low + high) / 2
    return float(x) if x.ndim == 0 else x


def nominal_x(temp):
    """x of the bridge at the kit's nominal values."""
    rise = np.asarray(temp, dtype=float) - T0
    return X_NOMINAL * (1 + TC1 * rise + TC2 * rise ** 2)


def nominal_temperature(x):
    """The temperature at which the nominal bridge has this x: the mapping without trim.

    An x below the nominal quadratic's least value (0.765 of its value at 27 C, which a bridge at
    the low RC corner reaches) has no such temperature, and is mapped with TC1 alone.
    """
    ratio = np.asarray(x, dtype=float) / X_NOMINAL
    if not np.all(np.isfinite(ratio)):
        raise TrimError("an x is not a finite number")
    root = TC1 ** 2 - 4 * TC2 * (1 - ratio)
    quadratic = T0 + (-TC1 + np.sqrt(np.maximum(root, 0))) / (2 * TC2)
    return np.where(root > 0, quadratic, T0 + (ratio - 1) / TC1)


def correction(linear_temp, coefficients):
    """The fixed polynomial, zero at both trim points: (t - 25)(t - 85) times a polynomial in (t - 55)/100."""
    t = np.asarray(linear_temp, dtype=float)
    middle = (TRIM_LOW_C + TRIM_HIGH_C) / 2
    return (t - TRIM_LOW_C) * (t - TRIM_HIGH_C) * np.polyval(list(coefficients)[::-1], (t - middle) / 100)


class TwoPoint:
    """x against temperature, trimmed by conversions at 25 and 85 C, with the fixed polynomial."""

    def __init__(self, x_low, x_high, coefficients):
        if not (math.isfinite(x_low) and math.isfinite(x_high)):
            raise TrimError("a trim point is not a finite number")
        if x_high == x_low:
            raise TrimError("the two trim points have the same x")
        self.x_low, self.x_high = float(x_low), float(x_high)
        self.coefficients = tuple(float(value) for value in coefficients)

    @classmethod
    def from_means(cls, mu_low, mu_high, coefficients):
        return cls(x_from_mean(mu_low), x_from_mean(mu_high), coefficients)

    def linear(self, x):
        share = (np.asarray(x, dtype=float) - self.x_low) / (self.x_high - self.x_low)
        return TRIM_LOW_C + share * (TRIM_HIGH_C - TRIM_LOW_C)

    def temperature(self, mu):
        linear = self.linear(x_from_mean(mu))
        return linear + correction(linear, self.coefficients)

    def slope(self, mu, step=1e-5):
        """Kelvin per unit of bitstream mean at mu."""
        return float((self.temperature(mu + step) - self.temperature(mu - step)) / (2 * step))


def peak_error(temps, estimates):
    """The error of largest magnitude, with its sign, and the temperature where it lies."""
    temps = np.asarray(temps, dtype=float)
    estimates = np.asarray(estimates, dtype=float)
    if temps.ndim != 1 or len(temps) == 0 or temps.shape != estimates.shape:
        raise TrimError("the temperatures and estimates must be two lists of one length")
    errors = estimates - temps
    if not np.all(np.isfinite(errors)):
        raise TrimError("an estimate is not a finite number")
    worst = int(np.argmax(np.abs(errors)))
    return float(errors[worst]), float(temps[worst])
