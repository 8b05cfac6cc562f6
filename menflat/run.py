"""Run a block bench by hand at one corner"""

import argparse
import sys
from pathlib import Path

from menflat import spice


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="a bench body: sources, instances, analysis and measures")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--seed", type=int, help="draw one mismatch sample with this seed (1 or more)")
    parser.add_argument("--out", help="run folder (default build/run/DECK-CORNER)")
    arguments = parser.parse_args()

    body = Path(arguments.deck).read_text()
    name = Path(arguments.deck).stem
    sample = f"-seed{arguments.seed}" if arguments.seed else ""
    folder = Path(arguments.out or spice.ROOT / "build" / "run" / f"{name}-{arguments.corner}{sample}").resolve()
    print(f"running {name} at {arguments.corner} in {folder}", flush=True)
    try:
        log = spice.run(spice.deck(name, body, arguments.corner, seed=arguments.seed), folder, name)
    except spice.SimulationError as error:
        sys.exit(str(error))
    print(log)


if __name__ == "__main__":
    main()
