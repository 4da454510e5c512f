"""The control logic around the real-number model in Icarus: timing at the pins, the drive
inversion, and the bitstream either side of it."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import model  # noqa: E402

BUILD = ROOT / "build" / "rtl"
TEMPERATURES = [-40, 27, 125]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def write_parameters(temp):
    path = BUILD / f"ctrl_tb_params_{temp}.txt"
    lines = [f"{name} {value!r}" for name, value in model.ideal_parameters(temp).items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(name, binary, parameters, *plusargs):
    command = ["vvp", "-n", str(BUILD / binary), f"+params={parameters}", *plusargs]
    result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (BUILD / f"ctrl_tb_{name}.log").write_text(log)
    for line in log.splitlines():
        if line.startswith(("fail:", "halves =", "inversions =", "slots_checked =")):
            print(f"{name}: {line}")
    found = re.search(r"(?m)^failures = (\d+)$", log)
    if result.returncode != 0 or not found:
        print(f"{name}: the simulation ended without a count of failures (exit {result.returncode})")
        print(log[-2000:])
        return 1, []
    pairs = [(float(normal), float(inverted)) for normal, inverted in
             re.findall(rf"(?m)^halves = .*, mu = ({NUMBER}), inverted_mu = ({NUMBER})", log)]
    return int(found.group(1)), pairs


def main():
    failures = 0

    # every reference setting, and inversions every 64 drive cycles
    count, _ = run("settings", "sirta_ctrl_tb_short.vvp", write_parameters(27), "+settings", "+cycles=900")
    failures += count

    # a real 5 ms inversion at both ends of the range and between
    means = []
    for temp in TEMPERATURES:
        count, pairs = run(f"chop_{temp}", "sirta_ctrl_tb.vvp", write_parameters(temp), "+cycles=5016")
        failures += count
        if pairs:
            normal, inverted = pairs[0]
            means.append((normal + 1.0 - inverted) / 2)
            print(f"mu_{temp}c = {means[-1]:.5f}")

    if len(means) != len(TEMPERATURES) or any(later <= earlier for earlier, later in zip(means, means[1:])):
        print(f"fail: the chopped mean does not rise with temperature: {means}")
        failures += 1

    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
