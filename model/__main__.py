import argparse
import json
import sys
import time
from pathlib import Path

from . import evaluate, extremes
from .noise import plot_phase_noise
from .parameters import validate


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Figures of the phase-domain model.")
    parser.add_argument("params", type=Path, help="parameter dict of one corner, as JSON")
    parser.add_argument("--plots", type=Path, help="folder for the phase noise plots (noise entries only)")
    arguments = parser.parse_args()

    params = json.loads(arguments.params.read_text())
    start = time.process_time()
    figures = evaluate(params)
    seconds = time.process_time() - start
    for name, value in figures.items():
        print(f"{name} {value:.6g}")
    for name, condition in extremes(params).items():
        print(f"# {name}: " + ", ".join(f"{key} {value:.4g}" if isinstance(value, float) else f"{key} {value}"
                                         for key, value in condition.items()))
    print(f"# evaluate took {seconds:.2f} s of CPU")

    if arguments.plots is not None:
        corner = validate(params)
        if corner.noise is None:
            print("no noise entries, so no phase noise plot", file=sys.stderr)
            return 1
        arguments.plots.mkdir(parents=True, exist_ok=True)
        for level, name in ((0, "2g5"), (10, "5g0")):
            path = plot_phase_noise(corner, level, arguments.plots / f"phase_noise_{name}_{corner.name}.png")
            print(f"# wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
