"""Run one of the project's plain block decks at named corners and print what it prints."""

import argparse
import re
import sys
from pathlib import Path

from . import spice


def prepare(deck, corner):
    """The deck with a corner's header after its title and its includes made absolute."""
    path = Path(deck).resolve()
    title, body = path.read_text().split("\n", 1)

    def absolute(match):
        name = match[2]
        return f"{match[1]}{name if Path(name).is_absolute() else (path.parent / name).resolve()}"

    body = re.sub(r"(?im)^(\.include\s+['\"]?)([^'\"\s]+)", absolute, body)
    return f"{title}\n{spice.header(corner)}{body}"


def main():
    parser = argparse.ArgumentParser(description="run a block deck at named corners")
    parser.add_argument("deck")
    parser.add_argument("--corners", default="tt")
    args = parser.parse_args()
    failed = 0
    for corner in args.corners.split(","):
        folder = spice.ROOT / "build/blocks" / Path(args.deck).stem / corner
        print(f"{Path(args.deck).name} at {corner}")
        try:
            log = spice.run(prepare(args.deck, corner), folder)
        except spice.SimulationError as error:
            print(f"  failed: {error}")
            failed += 1
            continue
        for name, value in spice.values(log).items():
            print(f"  {name} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
