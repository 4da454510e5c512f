"""Draws every block that has a layout and writes build/gds/{cell}.gds for each."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import drive  # noqa: E402
import kit  # noqa: E402

BLOCKS = [drive]
OUTPUT = Path(__file__).resolve().parent.parent / "build" / "gds"


def main():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    for block in BLOCKS:
        layout = kit.new_layout()
        top = block.draw(layout)
        layout.write(str(OUTPUT / f"{top.name}.gds"))
        print(f"{OUTPUT / top.name}.gds")


if __name__ == "__main__":
    main()
