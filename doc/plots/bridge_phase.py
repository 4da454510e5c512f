"""Draws doc/plots/bridge_phase.png from bridge_phase runs of the extracted bridge and drive (signoff sim of the whole-modulator configuration)."""

import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES = (-40, 0, 27, 85, 125)


def run(corner, temp):
    done = subprocess.run(["signoff", "sim", "signoff/sirta.toml", "bridge_phase", "--corner", corner, "--at", f"temp={temp}"],
                          cwd=ROOT, capture_output=True, text=True, check=True)
    found = dict(re.findall(r"(\w+)=([-+\d.e]+)", done.stdout.split("\n")[0]))
    if "phi_deg" not in found or "mu_ideal" not in found:
        sys.exit(f"bridge_phase printed no figures at {corner}, {temp} C:\n{done.stdout}")
    return float(found["phi_deg"]), float(found["mu_ideal"])


def main():
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 5), sharex=True)
    for corner in CORNERS:
        points = [run(corner, temp) for temp in TEMPERATURES]
        top.plot(TEMPERATURES, [phi for phi, _ in points], marker="o", label=corner)
        bottom.plot(TEMPERATURES, [mu for _, mu in points], marker="o", label=corner)
    top.set_ylabel("bridge phase (deg)")
    top.set_ylim(-20, 22)
    bottom.set_ylabel("ideal bitstream mean")
    bottom.set_xlabel("temperature (C)")
    bottom.axhline(0.1, color="grey", linewidth=0.8)
    bottom.axhline(0.9, color="grey", linewidth=0.8)
    top.legend(loc="upper right", fontsize=8, ncol=3)
    top.set_title("sirta_bridge with sirta_drive, extracted", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(__file__).with_suffix(".png"), dpi=80)


if __name__ == "__main__":
    main()
