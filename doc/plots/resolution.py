"""Draws doc/plots/resolution.png from noise runs (.noise of the extracted core injected into 200 model
conversions) at -40 and 125 C of every corner."""

import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "plots" / "noise"
POINTS = [(corner, temp) for corner in ("tt", "ss_cold", "ff_hot") for temp in (-40, 125)]


def readings():
    # signoff sim exits non-zero when a row misses, so each point's own readings decide
    subprocess.run(["signoff", "sim", "signoff/sirta.toml", "noise", "-j", "3", "--out", str(OUT)], cwd=ROOT,
                   stdout=subprocess.DEVNULL)
    found = {}
    for corner, temp in POINTS:
        paths = list((OUT / "spec" / "noise").glob(f"{corner}_temp_{temp}*/readings.csv"))
        if len(paths) != 1:
            sys.exit(f"the noise run at {corner}, {temp} C left no readings.csv")
        found[corner, temp] = np.loadtxt(paths[0])
    return found


def main():
    found = readings()
    figure, axes = plt.subplots(3, 2, figsize=(6, 6), sharex=True)
    edges = np.linspace(-14, 14, 29)
    for axis, ((corner, temp), values) in zip(axes.flat, found.items()):
        rms = np.std(values, ddof=1)
        axis.hist(values, bins=edges, color="tab:blue")
        axis.set_title(f"{corner}, {temp} C: {rms:.2f} mK rms", fontsize=8)
        axis.tick_params(labelsize=7)
    for axis in axes[-1]:
        axis.set_xlabel("reading less the mean (mK)", fontsize=8)
    figure.suptitle("200 conversions of 10 ms, model with noise estimated from .noise (extracted core)", fontsize=8)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_suffix(".png"), dpi=80)


if __name__ == "__main__":
    main()
