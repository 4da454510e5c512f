"""Writes build/gds/{cell}.gds for every drawn block."""

import sys
from pathlib import Path

import bridge
import kit

BLOCKS = (bridge,)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for block in BLOCKS:
        layout = kit.new_layout()
        top = block.draw(layout)
        path = folder / f"{top.name}.gds"
        layout.write(str(path))
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
