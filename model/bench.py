"""The model bench: block simulations at signoff's corner, then the model's figures.

Run by signoff as the command bench "model" (python3 -m model.bench). It reads the corner from
SIGNOFF_* variables, simulates the listed blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in
$SIGNOFF_DIR, prints every figure as "name = number", and exits non-zero if any simulation fails.
It shares no results with other benches and writes no cache.
"""
import importlib
import os
import sys

from model import spice

PARTS = ("access", "failure", "upset")


def main():
    try:
        where = spice.corner()
        figures = {}
        # MODEL_PARTS=access runs one part while designing; signoff's rows need every part's figures
        for name in os.environ.get("MODEL_PARTS", ",".join(PARTS)).split(","):
            if name not in PARTS:
                raise spice.SimulationError(f"no model part {name!r}")
            part = importlib.import_module(f"model.{name}")
            figures.update(part.figures(where))
    except spice.SimulationError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for line in spice.status_lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
