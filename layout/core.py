"""Draws every block that has a layout and writes build/gds/{cell}.gds for each."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bridge  # noqa: E402
import drive  # noqa: E402
import opamp  # noqa: E402
import kit  # noqa: E402

BLOCKS = (bridge, drive, opamp)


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
