"""Temperature error after the two-point trim: block simulations at the corner, then model conversions over temperature."""

import os
import sys

import numpy as np

import spicerun

sys.path.insert(0, str(spicerun.ROOT))
from model import decimate, model, trim  # noqa: E402
from model.trim_polynomial import COEFFICIENTS  # noqa: E402

# the block simulations run at these temperatures and the model interpolates between them
CHARACTERISED = (-40, -10, 25, 55, 85, 125)
SWEEP = (-40, -25, -10, 5, 15, 25, 40, 55, 70, 85, 100, 112, 125)
CYCLES = 2 * decimate.CHOP_CYCLES
SEED = 1
SWEEP_FILE = "trim_sweep.csv"


def sweep():
    """The reading of one 10 ms conversion at each temperature of the sweep."""
    table = model.characterise(list(CHARACTERISED))
    readings = []
    for temp in SWEEP:
        stream = model.convert(model.parameters(table, temp), CYCLES, seed=SEED)
        readings.append(decimate.reading(stream))
    return np.array(readings)


def measure():
    temps = np.array(SWEEP, dtype=float)
    readings = sweep()

    raw = trim.nominal_temperature(trim.x_from_mean(readings))
    fit = trim.TwoPoint.from_means(readings[SWEEP.index(trim.TRIM_LOW_C)], readings[SWEEP.index(trim.TRIM_HIGH_C)],
                                   COEFFICIENTS)
    trimmed = fit.temperature(readings)
    np.savetxt(spicerun.folder() / SWEEP_FILE, np.column_stack([temps, readings, raw, trimmed]), fmt="%.10g",
               header=f"temp_c mean raw_c trimmed_c at {os.environ['SIGNOFF_CORNER']}, "
                      f"seed {os.environ.get('SIGNOFF_SEED') or 'none'}")

    for temp, mean, estimate in zip(SWEEP, readings, trimmed):
        label = f"m{-temp}" if temp < 0 else f"p{temp}"
        print(f"mu_{label}c = {mean:.6f}")
        print(f"err_{label}c = {estimate - temp:.4f}")
    raw_peak, raw_where = trim.peak_error(temps, raw)
    trim_peak, trim_where = trim.peak_error(temps, trimmed)
    print(f"err_raw_c = {abs(raw_peak):.4f}")
    print(f"err_raw_at_c = {raw_where:.0f}")
    print(f"offset_raw_c = {np.mean(raw - temps):.4f}")
    print(f"err_trim_c = {abs(trim_peak):.4f}")
    print(f"err_trim_at_c = {trim_where:.0f}")
    print(f"offset_trim_c = {np.mean(trimmed - temps):.4f}")


if __name__ == "__main__":
    spicerun.main(measure)
