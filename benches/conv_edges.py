"""Least time from a REF fall to the next P1 fall over the whole conv run, at the sirta_afe pins."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import phase  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def falls(log, name):
    found = {int(index): float(value) for index, value in re.findall(rf"(?m)^{name}_(\d+)\s*=\s*({NUMBER})\s", log)}
    return [found[index] for index in sorted(found)]


def main():
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text(errors="replace")
    ref_falls, p1_falls = falls(log, "ref_fall"), falls(log, "p1_fall")
    if len(p1_falls) < 64 or len(ref_falls) < 64:
        raise phase.MeasurementError(f"only {len(ref_falls)} REF and {len(p1_falls)} P1 falls were measured")
    print(f"p1_falls = {len(p1_falls)}")
    print(f"p1_gap_ns = {phase.least_gap(ref_falls, p1_falls) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except phase.MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
