"""Bits of the chop_afe run, cycle by cycle, and the mean of each half."""

import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
HALF = 24
CYCLES = 50


def measures(log, name):
    found = {int(index): float(value) for index, value in re.findall(rf"(?m)^{name}_(\d+)\s*=\s*({NUMBER})\s", log)}
    if sorted(found) != list(range(CYCLES)):
        raise ValueError(f"{len(found)} of {CYCLES} measures of {name} were found")
    return [found[index] for index in range(CYCLES)]


def main():
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    vdd = max(measures(log, "rst"))
    level = {name: [int(value > vdd / 2) for value in measures(log, name)] for name in ["drv", "rst", "bit", "valid"]}

    for half in range(CYCLES // HALF + 1):
        cycles = range(half * HALF, min((half + 1) * HALF, CYCLES))
        if not cycles:
            continue
        bits = "".join(str(level["bit"][n]) if level["valid"][n] else "-" for n in cycles)
        valid = [level["bit"][n] for n in cycles if level["valid"][n]]
        resets = [n for n in cycles if level["rst"][n]]
        inverted = {1 - level["drv"][n] for n in cycles}
        print(f"half {half}: cycles {cycles[0]} to {cycles[-1]}, DRV inverted {sorted(inverted)}, RST in cycles {resets}")
        print(f"half {half}: bits {bits}")
        if valid:
            print(f"mu_half{half} = {sum(valid) / len(valid):.4f}")
            print(f"bits_half{half} = {len(valid)}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
