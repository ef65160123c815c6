import math
import os
import sys

NODES = ("q", "qb", "xn", "xp", "xnb", "xpb")

# Each stack: the storage node and the middle node that a strike on the stack's
# storage-side device joins, in the state where that stack is off.
STACKS = {
    "n": (("q", "xn", 1), ("qb", "xnb", 0)),
    "p": (("q", "xp", 0), ("qb", "xpb", 1)),
}


class MeasurementError(Exception):
    pass


def capacitance(path):
    """Capacitance in F from one wrdata line of an AC run: frequency, Re v, Im v under 1 A."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    if len(lines) != 1 or len(lines[0]) != 3:
        raise MeasurementError(f"{path}: expected one line of frequency, real and imaginary part")
    try:
        frequency, real, imaginary = (float(value) for value in lines[0])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if frequency <= 0 or (real == 0 and imaginary == 0):
        raise MeasurementError(f"{path}: no signal")
    admittance = 1 / complex(real, imaginary)
    value = admittance.imag / (2 * math.pi * frequency)
    if value <= 0:
        raise MeasurementError(f"{path}: node is not capacitive ({value:.3e} F)")
    return value


def figures(folder):
    """C_Q, C_X and their ratio for each stack, the side with the least ratio."""
    result = {}
    for stack, sides in STACKS.items():
        worst = None
        for storage, middle, state in sides:
            c_q = capacitance(os.path.join(folder, f"node_cap_s{state}_{storage}.txt"))
            c_x = capacitance(os.path.join(folder, f"node_cap_s{state}_{middle}.txt"))
            result[f"ratio_{middle}"] = c_q / c_x
            if worst is None or c_q / c_x < worst[2]:
                worst = (c_q, c_x, c_q / c_x)
        result[f"cq_{stack}_ff"] = worst[0] * 1e15
        result[f"cx_{stack}_ff"] = worst[1] * 1e15
        result[f"ratio_{stack}"] = worst[2]
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except MeasurementError as error:
        print(f"node_cap: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
