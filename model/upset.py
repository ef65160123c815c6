"""Upset of the bitcell against charge: the storage node after a device strike, and Q_crit."""
import importlib.util
import os

from model import spice

ROOT = os.path.join(os.path.dirname(__file__), "..")
NODE_CAP_DECK = os.path.join(ROOT, "benches", "node_cap.sp")
NODE_CAP_READER = os.path.join(ROOT, "benches", "node_cap.py")
RESTORE_DECK = os.path.join(os.path.dirname(__file__), "decks", "upset_restore.sp")

# Each stack: the storage node, the middle node that a strike on its storage-side device
# joins to it, and the stored value of the storage node in which that stack is off.
STACKS = {
    "n": (("q", "xn", 1), ("qb", "xnb", 0)),
    "p": (("q", "xp", 0), ("qb", "xpb", 1)),
}
NODES = ("q", "qb")
DONE = "upset_node_cap_runs"


# EQUATIONS

def shared_level(c_q, c_x):
    """Fraction of vdd that a stored level keeps once a strike joins it to its middle node,
    V_Q = C_Q*Vdd/(C_Q + C_X) ("Novel SEU hardened PD SOI SRAM cell", section 3)."""
    if c_q <= 0 or c_x <= 0:
        raise spice.SimulationError(f"capacitances must be positive (C_Q {c_q:.3g}, C_X {c_x:.3g})")
    return c_q / (c_q + c_x)


def swing(stored, trip, vdd):
    """How far a stored level must move to reach the trip point of the inverter it drives."""
    if not 0 < trip < vdd:
        raise spice.SimulationError(f"trip point {trip:.4g} V is outside 0 to {vdd:.4g} V")
    return vdd - trip if stored else trip


def critical_charge(c_q, node_swing, restoring, flip_time):
    """Q_crit = C_Q*dV + I_R*T_F: the node's own charge to the trip point, and what the restoring
    stack supplies while the other node crosses its trip point."""
    if restoring <= 0 or flip_time <= 0:
        raise spice.SimulationError(f"restoring current {restoring:.3g} A or flip time {flip_time:.3g} s "
                                    "is not positive")
    return c_q * node_swing + restoring * flip_time


def lesser(cases):
    """The (name, value) of least value among {name: value}."""
    if not cases:
        raise spice.SimulationError("no case to compare")
    name = min(cases, key=lambda key: cases[key])
    return name, cases[name]


# SIMULATIONS

def node_cap_reader():
    spec = importlib.util.spec_from_file_location("node_cap", NODE_CAP_READER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def template_body(path, title, done=None):
    """A deck's lines without its title line (if it has one) and .end; done, if given, is echoed
    at the end of its .control section."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise spice.SimulationError(f"{path}: {error.strerror}") from error
    if title:
        lines = lines[1:]
    if done:
        try:
            stop = [line.strip().lower() for line in lines].index(".endc")
        except ValueError as error:
            raise spice.SimulationError(f"{path} has no .control section") from error
        lines.insert(stop, f'echo "{done} = 1"')
    return "\n".join(line for line in lines if line.strip().lower() != ".end") + "\n"


def capacitances(folder, reader):
    """C of each node in each state, in F, from the small-signal files in folder."""
    found = {}
    nodes = {node for sides in STACKS.values() for side in sides for node in side[:2]}
    for state in (0, 1):
        for node in sorted(nodes):
            try:
                found[(node, state)] = reader.capacitance(os.path.join(folder, f"node_cap_s{state}_{node}.txt"))
            except reader.MeasurementError as error:
                raise spice.SimulationError(str(error)) from error
    return found


def charge_sharing(values):
    """For each stack, the side of lesser C_Q/C_X: (C_Q, C_X, level)."""
    result = {}
    for stack, sides in STACKS.items():
        pairs = [(values[(storage, state)], values[(middle, state)]) for storage, middle, state in sides]
        c_q, c_x = min(pairs, key=lambda pair: pair[0] / pair[1])
        result[stack] = (c_q, c_x, shared_level(c_q, c_x))
    return result


def critical_charges(values, restore, vdd):
    """Q_crit in C for each struck node and stored value, {(node, state): charge}."""
    result = {}
    for node in NODES:
        trip = restore[f"vm_{node}_v"]
        for state in (1, 0):
            result[(node, state)] = critical_charge(values[(node, state)], swing(state, trip, vdd),
                                                    restore[f"ir_{node}_s{state}_a"],
                                                    restore[f"tf_{node}_s{state}_s"])
    return result


def restore_names():
    names = [f"vm_{node}_v" for node in NODES]
    for node in NODES:
        for state in (1, 0):
            names += [f"ir_{node}_s{state}_a", f"tf_{node}_s{state}_s"]
    return names


def figures(where):
    spice.run("upset_node_cap", template_body(NODE_CAP_DECK, True, DONE), [DONE], where)
    values = capacitances(where["dir"], node_cap_reader())
    restore = spice.run("upset_restore", template_body(RESTORE_DECK, False), restore_names(), where)

    found = {}
    shared = charge_sharing(values)
    for stack, (c_q, c_x, level) in shared.items():
        found[f"cq_{stack}_ff"] = c_q * 1e15
        found[f"cx_{stack}_ff"] = c_x * 1e15
        found[f"vq_after_strike_{stack}_pct"] = 100 * level
    found["vq_after_strike_pct"] = 100 * min(level for _, _, level in shared.values())

    for node in NODES:
        found[f"trip_{node}_mv"] = 1000 * restore[f"vm_{node}_v"]
    charges = critical_charges(values, restore, where["vdd"])
    for (node, state), charge in charges.items():
        found[f"ir_{node}_s{state}_ua"] = 1e6 * restore[f"ir_{node}_s{state}_a"]
        found[f"tf_{node}_s{state}_ps"] = 1e12 * restore[f"tf_{node}_s{state}_s"]
        found[f"qcrit_{node}_s{state}_fc"] = 1e15 * charge
    found["qcrit_fc"] = 1e15 * lesser(charges)[1]
    return found
