"""Power-up benches of the macro: a supply ramp with no initial condition, and two forced starts.

Run `python3 benches/powerup_pattern.py` after a change here; it rewrites the three decks
benches/powerup_*.sp. benches/powerup_measure.py reads the same schedule.
"""

from dataclasses import dataclass
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from macro_pattern import (COLUMNS, DOUT_LOAD_FF, EDGE_NS, GROUPS, PERIOD_NS, ROWS, SOURCE_OHMS,  # noqa: E402
                           cell_node, local_wordline, pwl, source_lines)

# The ramp is 100 times the slowest settling in the control (either timer, about 2 ns at ss), so every
# driven node follows the supply. A slower ramp would differ only by leakage, which the forced starts
# show is not needed, and each nanosecond of ramp costs about a second of CPU at the 0.1 ns step.
RAMP_NS = 200.0
IDLE_CYCLES = 2  # clock low after the supply is up; the slowest forced start is idle within 4.1 ns

# Each start names the level that the write-enable latch is forced to, or None for the ramp.
STARTS = {"ramp": None, "read_start": 0, "write_start": 1}


@dataclass(frozen=True)
class Access:
    kind: str  # "read" or "write"
    row: int
    column: int
    data: int
    judged: str = ""  # reads: "edge" (must move DOUT) or "strobe" (level at the end of its cycle)


# Rows and columns both apart, every address bit different. DOUT's power-up level is unknown, so the
# first read is judged at its strobe; the second reads the opposite data and must move DOUT.
ACCESSES = (
    Access("write", 3, 12, 1),
    Access("write", 12, 3, 0),
    Access("read", 3, 12, 1, "strobe"),
    Access("read", 12, 3, 0, "edge"),
)


def supply_ns(start):
    """Time at which the supply is at its final level."""
    return RAMP_NS if STARTS[start] is None else 0.0


def edge_times_ns(start):
    first = supply_ns(start) + IDLE_CYCLES * PERIOD_NS
    return [first + k * PERIOD_NS for k in range(len(ACCESSES))]


def stop_time_ns(start):
    return edge_times_ns(start)[-1] + PERIOD_NS


def input_levels(access):
    level = {"WE": 1 if access.kind == "write" else 0, "DIN": access.data}
    for bit in range(4):
        level[f"RA{bit}"] = (access.row >> bit) & 1
        level[f"CA{bit}"] = (access.column >> bit) & 1
    return level


def clock_points(start):
    points = [(0.0, "0")]
    for edge in edge_times_ns(start):
        points += [(edge, "0"), (edge + EDGE_NS, "{vdd}"),
                   (edge + PERIOD_NS / 2, "{vdd}"), (edge + PERIOD_NS / 2 + EDGE_NS, "0")]
    return points


def idle_level(start, name):
    # The write-enable pin agrees with the forced latch, so the latch's pass gate, which is open
    # for a few picoseconds while its drive comes up, can't move it.
    if name == "WE" and STARTS[start]:
        return 1
    return 0


def input_points(start, name):
    edges = edge_times_ns(start)
    value = idle_level(start, name)
    points = [(0.0, "{vdd}" if value else "0")]
    for edge, access in zip(edges, ACCESSES):
        new = input_levels(access)[name]
        if new == value:
            continue
        change = edge - PERIOD_NS / 2
        points += [(change, "{vdd}" if value else "0"),
                   (change + EDGE_NS, "{vdd}" if new else "0")]
        value = new
    return points


def forced_state(we_level):
    """The access-pulse flop open (Q = 1, clock low) and the write-enable latch holding we_level."""
    flop = "x1.xctrl.xfp"
    high, low = "{vdd}", "0"
    nodes = [
        (f"{flop}.net5", high), (f"{flop}.net2", low), (f"{flop}.net1", low), ("x1.xctrl.pulse", high),
        (f"{flop}.clkneg", high), (f"{flop}.clkpos", low),
        (f"{flop}.db", low), (f"{flop}.net6", low), (f"{flop}.net4", high),
    ]
    latch = "x1.xctrl.xlwe"
    stored = high if we_level else low
    opposite = low if we_level else high
    nodes += [(f"{latch}.db", opposite), (f"{latch}.s", opposite), (f"{latch}.kn", opposite),
              (f"{latch}.kp", opposite), (f"{latch}.f", stored), ("x1.weq", stored)]
    return [f"v({node})={level}" for node, level in nodes]


def saved_nodes():
    nodes = ["v(vdd)", "v(clk)", "v(dout)", "v(x1.dl)", "v(x1.dlb)", "v(x1.xrep.rbl)", "v(x1.xrep.rwl)",
             "v(x1.sae)", "v(x1.sadone)", "v(x1.weq)", "v(x1.xctrl.pulse)", "v(x1.xctrl.wdone)",
             "v(x1.xctrl.done)", "v(x1.xctrl.rdone)"]
    nodes += ["v(x1.xrep.rgwl)"] + [f"v(x1.gwl{r})" for r in range(ROWS)]
    nodes += [f"v({local_wordline(r, g)})" for r in range(ROWS) for g in range(GROUPS)]
    nodes += [f"v(x1.bl{c})" for c in range(COLUMNS)] + [f"v(x1.blb{c})" for c in range(COLUMNS)]
    for access in ACCESSES:
        if access.kind == "write":
            nodes += [f"v({cell_node(access.row, access.column, n)})" for n in ("q", "qb")]
    return nodes


def deck(start):
    we_level = STARTS[start]
    ports = ["CLK"] + [f"RA{b}" for b in range(4)] + [f"CA{b}" for b in range(4)] + ["WE", "DIN"]
    if we_level is None:
        title = f"sram256 power-up: supply ramp from 0 V in {RAMP_NS:g} ns, no initial condition"
        supply = f"Vdd vdd 0 pwl(0 0 {RAMP_NS:g}n {{vdd}})"
    else:
        title = f"sram256 power-up: access pulse forced open with WE latched {we_level}"
        supply = "Vdd vdd 0 {vdd}"
    lines = [
        title,
        "* Generated by benches/powerup_pattern.py; edit that file, not this one.",
        ".include cells/sram256.spice",
        "",
        "* MACRO",
        "X1 " + " ".join(p.lower() for p in ports) + " dout vdd 0 sram256",
        supply,
        f"Cdout dout 0 {DOUT_LOAD_FF}f",
        "",
        f"* INPUTS, {SOURCE_OHMS} Ohm source impedance, {EDGE_NS * 1000:.0f} ps edges, clock low until the first access",
    ]
    lines += source_lines(ports, lambda port: clock_points(start) if port == "CLK"
                          else input_points(start, port))

    lines.append("")
    if we_level is None:
        lines += ["* START STATE",
                  "* None: the operating point at 0 V supply is the trivial one, and every node follows the ramp."]
    else:
        lines += ["* START STATE",
                  "* The flop and the write-enable latch only; every other node starts at 0 V with the supply up."]
        start_state = forced_state(we_level)
        for index in range(0, len(start_state), 4):
            lines.append(".ic " + " ".join(start_state[index:index + 4]))

    saved = saved_nodes()
    lines += ["", "* RUN"]
    for index in range(0, len(saved), 8):
        lines.append(".save " + " ".join(saved[index:index + 8]))
    # KLU, as in the macro deck, for the extracted array's wire capacitors
    lines.append(".option reltol=1e-3 klu")
    # The step limit stays at the print step's 0.1 ns: with 1 ns, as in the macro deck, all
    # three starts stopped at ss on "timestep too small" at the clock buffer.
    lines.append(f".tran 0.1n {stop_time_ns(start):.4g}n" + ("" if we_level is None else " uic"))
    lines += [
        "",
        ".control",
        "run",
        "rusage traniter tranpoints trantime time",
        "set filetype=binary",
        "write powerup.raw " + " ".join(saved),
        "shell cat /proc/$$/stat",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def deck_path(start):
    return os.path.join(os.path.dirname(os.path.abspath(__file__)), f"powerup_{start}.sp")


if __name__ == "__main__":
    for name in STARTS:
        with open(deck_path(name), "w") as handle:
            handle.write(deck(name))
