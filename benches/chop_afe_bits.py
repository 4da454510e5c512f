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


def halves(level, half_cycles=HALF):
    """One entry a chop half: its cycles, the DRV states seen, the reset cycles, the bits with
    '-' for a cycle whose bit is not valid, and the mean of the valid bits (None if there are none)."""
    cycles = len(level["bit"])
    result = []
    for start in range(0, cycles, half_cycles):
        span = range(start, min(start + half_cycles, cycles))
        valid = [level["bit"][n] for n in span if level["valid"][n]]
        result.append({
            "cycles": span,
            "inverted": sorted({1 - level["drv"][n] for n in span}),
            "resets": [n for n in span if level["rst"][n]],
            "bits": "".join(str(level["bit"][n]) if level["valid"][n] else "-" for n in span),
            "valid": len(valid),
            "mean": sum(valid) / len(valid) if valid else None,
        })
    return result


def main():
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    vdd = max(measures(log, "rst"))
    level = {name: [int(value > vdd / 2) for value in measures(log, name)] for name in ["drv", "rst", "bit", "valid"]}

    for index, half in enumerate(halves(level)):
        span = half["cycles"]
        print(f"half {index}: cycles {span[0]} to {span[-1]}, DRV inverted {half['inverted']}, RST in cycles {half['resets']}")
        print(f"half {index}: bits {half['bits']}")
        if half["mean"] is not None:
            print(f"mu_half{index} = {half['mean']:.4f}")
            print(f"bits_half{index} = {half['valid']}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
