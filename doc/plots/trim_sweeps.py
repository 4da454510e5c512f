"""Draws doc/plots/mu_temperature.png and doc/plots/trim_error.png from trim runs (model on block
simulations of the extracted core) at every corner, nominal and with the eight mismatch samples."""

import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "plots" / "trim"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}


def sweeps():
    """{corner: (nominal table, [sample tables])}, each table temp, mean, raw and trimmed reading."""
    # a sample whose run fails is left out of the plot and named, and a corner without its nominal run stops it
    subprocess.run(["signoff", "sim", "signoff/sirta.toml", "trim", "--corner", ",".join(CORNERS), "-j", "3",
                    "--out", str(OUT)], cwd=ROOT, stdout=subprocess.DEVNULL)
    found = {}
    for corner in CORNERS:
        folder = OUT / "spec" / "trim"
        nominal = folder / corner / "trim_sweep.csv"
        if not nominal.exists():
            sys.exit(f"the trim run at {corner} left no {nominal}")
        samples = sorted(folder.glob(f"{corner}_sample_*/trim_sweep.csv"))
        missing = sorted(path.parent.name for path in folder.glob(f"{corner}_sample_*/command.log")
                         if not (path.parent / "trim_sweep.csv").exists())
        if missing:
            print(f"left out, their runs failed: {', '.join(missing)}")
        found[corner] = (np.loadtxt(nominal, ndmin=2), [np.loadtxt(path, ndmin=2) for path in samples])
    return found


def main():
    found = sweeps()

    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner, (nominal, samples) in found.items():
        for table in samples:
            axis.plot(table[:, 0], table[:, 1], color=COLOURS[corner], linewidth=0.5, alpha=0.5)
        axis.plot(nominal[:, 0], nominal[:, 1], color=COLOURS[corner], marker="o", markersize=3, label=corner)
    axis.axhline(0.1, color="grey", linewidth=0.8)
    axis.axhline(0.9, color="grey", linewidth=0.8)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("decimated bitstream mean")
    axis.set_title("model, extracted core; thin lines: mismatch samples", fontsize=8)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("mu_temperature.png"), dpi=80)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    for corner, (nominal, samples) in found.items():
        for table in samples:
            top.plot(table[:, 0], table[:, 2] - table[:, 0], color=COLOURS[corner], linewidth=0.5, alpha=0.5)
            bottom.plot(table[:, 0], table[:, 3] - table[:, 0], color=COLOURS[corner], linewidth=0.5, alpha=0.5)
        top.plot(nominal[:, 0], nominal[:, 2] - nominal[:, 0], color=COLOURS[corner], marker="o", markersize=3,
                 label=corner)
        bottom.plot(nominal[:, 0], nominal[:, 3] - nominal[:, 0], color=COLOURS[corner], marker="o", markersize=3)
    top.set_ylabel("error before trim (C)")
    top.legend(fontsize=8, ncol=3)
    bottom.set_ylabel("error after trim (C), limit 1.5")
    bottom.set_ylim(-0.25, 0.25)
    bottom.set_xlabel("temperature (C)")
    top.set_title("model, extracted core, trim at 25 and 85 C; thin lines: samples", fontsize=8)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_name("trim_error.png"), dpi=80)


if __name__ == "__main__":
    main()
