"""The model bench: block simulations at signoff's corner, then the model's figures.

Run by signoff as the command bench "model" (python3 -m model.bench). It reads the corner from
SIGNOFF_* variables, simulates the listed blocks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in
$SIGNOFF_DIR, prints every figure as "name = number", and exits non-zero if any simulation fails.
It shares no results with other benches and writes no cache.
"""
import sys

from model import access, failure, spice, upset


def main():
    try:
        where = spice.corner()
        figures = {}
        for part in (access, failure, upset):
            figures.update(part.figures(where))
    except spice.SimulationError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
