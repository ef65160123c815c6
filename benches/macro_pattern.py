"""Access schedule of the macro bench, and the writer of benches/macro.sp.

Run `python3 benches/macro_pattern.py > benches/macro.sp` after a change here.
benches/macro_measure.py reads the same schedule, so the deck and its
measurement cannot drift apart.
"""

from dataclasses import dataclass
import sys

ROWS = 16
COLUMNS = 16
GROUP_COLUMNS = 4  # an access opens the local wordline of the group that holds its column
GROUPS = COLUMNS // GROUP_COLUMNS
PERIOD_NS = 10.0
EDGE_NS = 0.1
FIRST_EDGE_NS = 5.0
HELD_HIGH_NS = 40.0
SOURCE_OHMS = 1000
DOUT_LOAD_FF = 20
STEP_PS = 80  # the run's step limit
FINE_STEP_PS = 20  # the step limit at 1.2 V, where energy is judged


@dataclass(frozen=True)
class Access:
    kind: str  # "read" or "write"
    row: int
    column: int
    data: int
    group: str  # "pattern" or "apart"
    high_ns: float = PERIOD_NS / 2

    @property
    def length_ns(self):
        return self.high_ns + PERIOD_NS / 2


def initial_state(row, column):
    """Every cell starts opposite to the diagonal cell of its column in the first pass."""
    return (column + 1) % 2


def schedule():
    accesses = []

    # checkerboard rising, then its inverse falling
    for k in range(16):
        accesses.append(Access("write", k, k, k % 2, "pattern"))
    for k in range(16):
        accesses.append(Access("read", k, k, k % 2, "pattern"))
    for k in range(16):
        accesses.append(Access("write", k, k, 1 - k % 2, "pattern"))
    for k in reversed(range(16)):
        accesses.append(Access("read", k, k, 1 - k % 2, "pattern"))

    # row and column addresses apart, data opposite to the start state; the
    # second write holds the clock high to show precharge without a clock edge
    accesses.append(Access("write", 5, 10, 1 - initial_state(5, 10), "apart"))
    accesses.append(Access("write", 10, 5, 1 - initial_state(10, 5), "apart",
                           high_ns=HELD_HIGH_NS))
    accesses.append(Access("read", 5, 10, 1 - initial_state(5, 10), "apart"))
    accesses.append(Access("read", 10, 5, 1 - initial_state(10, 5), "apart"))
    return accesses


def edge_times_ns(accesses):
    times = []
    t = FIRST_EDGE_NS
    for access in accesses:
        times.append(t)
        t += access.length_ns
    return times


def stop_time_ns(accesses):
    return edge_times_ns(accesses)[-1] + accesses[-1].length_ns


def final_state(accesses):
    state = {(r, c): initial_state(r, c) for r in range(ROWS) for c in range(COLUMNS)}
    for access in accesses:
        if access.kind == "write":
            state[(access.row, access.column)] = access.data
    return state


def first_read_data(accesses):
    return next(a.data for a in accesses if a.kind == "read")


def input_levels(accesses):
    """Level of every macro input during each access, set up half a period ahead."""
    levels = []
    for access in accesses:
        level = {"WE": 1 if access.kind == "write" else 0, "DIN": access.data}
        for bit in range(4):
            level[f"RA{bit}"] = (access.row >> bit) & 1
            level[f"CA{bit}"] = (access.column >> bit) & 1
        levels.append(level)
    return levels


def pwl(points):
    pairs = [f"{t:.5g}n {v}" for t, v in points]
    rows = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def clock_points(accesses):
    points = [(0.0, "0")]
    for edge, access in zip(edge_times_ns(accesses), accesses):
        points += [(edge, "0"), (edge + EDGE_NS, "{vdd}"),
                   (edge + access.high_ns, "{vdd}"), (edge + access.high_ns + EDGE_NS, "0")]
    return points


def input_points(accesses, name):
    edges = edge_times_ns(accesses)
    levels = input_levels(accesses)
    value = levels[0][name]
    points = [(0.0, "{vdd}" if value else "0")]
    for index in range(1, len(accesses)):
        new = levels[index][name]
        if new == value:
            continue
        change = edges[index] - PERIOD_NS / 2
        points += [(change, "{vdd}" if value else "0"),
                   (change + EDGE_NS, "{vdd}" if new else "0")]
        value = new
    return points


def source_lines(ports, points_of):
    """A PWL source behind the source impedance for every input port."""
    lines = []
    for port in ports:
        name = port.lower()
        lines.append(f"V{name} {name}_src 0 {pwl(points_of(port))}")
        lines.append(f"R{name} {name}_src {name} {SOURCE_OHMS}")
    return lines


def cell_node(row, column, node):
    # The extracted array is flat: cell XR5C10's node q is the net xr5c10_q.
    return f"x1.xarr.xr{row}c{column}_{node}"


def local_wordline(row, group):
    return f"x1.xarr.lwl{row}g{group}"


def group_of(column):
    return column // GROUP_COLUMNS


PORTS = ["CLK"] + [f"RA{b}" for b in range(4)] + [f"CA{b}" for b in range(4)] + ["WE", "DIN"]


def start_lines(dout_start):
    """Initial conditions of every cell, data out and the idle control, as after a long idle."""
    start = [f"v({cell_node(r, c, 'q')})={{vdd}}" if initial_state(r, c)
             else f"v({cell_node(r, c, 'q')})=0"
             for r in range(ROWS) for c in range(COLUMNS)]
    start += [f"v({cell_node(r, c, 'qb')})=0" if initial_state(r, c)
              else f"v({cell_node(r, c, 'qb')})={{vdd}}"
              for r in range(ROWS) for c in range(COLUMNS)]
    # data out starts opposite to the first read, so that read needs an edge
    start += [f"v(x1.xsa.dout_int)={'{vdd}' if dout_start else '0'}",
              f"v(x1.xsa.dout_b)={'0' if dout_start else '{vdd}'}",
              f"v(dout)={'{vdd}' if dout_start else '0'}"]
    # sense amplifier reset and no access pulse open
    start += ["v(x1.xsa.outl)={vdd}", "v(x1.xsa.outr)={vdd}", "v(x1.xsa.clk)=0",
              "v(x1.xsa.clkb)={vdd}", "v(x1.sadone)=0",
              "v(x1.xctrl.xfp.net5)=0", "v(x1.xctrl.xfp.net1)={vdd}", "v(x1.xctrl.pulse)=0"]
    return [".ic " + " ".join(start[index:index + 4]) for index in range(0, len(start), 4)]


def end_state_lines():
    """Control lines that write every cell's q at the end of the run to cells_end.txt."""
    lines = ["let last = length(time) - 1"]
    for r in range(ROWS):
        for c in range(COLUMNS):
            redirect = ">" if (r, c) == (0, 0) else ">>"
            lines.append(f"let qend = v({cell_node(r, c, 'q')})[last]")
            lines.append(f'echo "{r} {c} $&qend" {redirect} cells_end.txt')
    return lines


# DECK PARTS

def top_lines(title, generator, parameters=()):
    """Title, the macro with its supply and DOUT load, and any deck parameters."""
    return [
        title,
        f"* Generated by {generator}; edit that file, not this one.",
        ".include cells/sram256.spice",
        *parameters,
        "",
        "* MACRO",
        "X1 " + " ".join(p.lower() for p in PORTS) + " dout vdd 0 sram256",
        "Vdd vdd 0 {vdd}",
        f"Cdout dout 0 {DOUT_LOAD_FF}f",
    ]


def save_lines(names):
    return [".save " + " ".join(names[index:index + 8]) for index in range(0, len(names), 8)]


def deck(accesses):
    ports = PORTS
    lines = top_lines("sram256 macro bench: checkerboard and inverse on the diagonal", "benches/macro_pattern.py")
    lines += ["", f"* INPUTS, {SOURCE_OHMS} Ohm source impedance, {EDGE_NS * 1000:.0f} ps edges"]
    lines += source_lines(ports, lambda port: clock_points(accesses) if port == "CLK"
                          else input_points(accesses, port))

    lines += ["", "* START STATE"]
    lines += start_lines(1 - first_read_data(accesses))

    written = sorted({(a.row, a.column) for a in accesses if a.kind == "write"})
    saved = ["v(clk)", "v(dout)", "v(x1.sae)", "v(x1.dl)", "v(x1.dlb)", "i(vdd)"]
    saved += [f"v(x1.gwl{r})" for r in range(ROWS)]
    saved += [f"v({local_wordline(r, g)})" for r in range(ROWS) for g in range(GROUPS)]
    saved += [f"v(x1.bl{c})" for c in range(COLUMNS)] + [f"v(x1.blb{c})" for c in range(COLUMNS)]
    saved += [f"v({cell_node(r, c, n)})" for r, c in written for n in ("q", "qb")]
    every_q = [f"v({cell_node(r, c, 'q')})" for r in range(ROWS) for c in range(COLUMNS)]

    lines += ["", "* RUN"] + save_lines(saved) + save_lines(every_q)
    # The run starts from the start state (uic) rather than an operating point: the DC
    # solution of 3,500 devices with 530 forced nodes did not converge in 7 minutes.
    # reltol 1e-3 (the simulator's default) cut the run 2.4 times against 1e-4.
    lines.append(".option reltol=1e-3")
    # KLU in place of Sparse: the extracted array's 13,400 wire capacitors made the
    # matrix a large part of the cost, and the whole run at tt took 1.32 times less
    # with the same steps.
    lines.append(".option klu")
    # Step limit 80 ps: with 0.1 ns the run at tt stopped at 546.5 ns on "timestep too small"
    # in ctrl's clock buffer, as SAE rose after a quiet stretch of 0.1 ns steps.
    # At 1.2 V, the typical corner's supply and no other corner's, where the energy row is judged,
    # the limit is 20 ps, the finest that CI's time allows (doc/notes/energy-step-limit.md).
    lines.append(f".csparam step_limit={{vdd == 1.2 ? {FINE_STEP_PS}p : {STEP_PS}p}}")
    lines += [
        "",
        ".control",
        f"tran 0.1n {stop_time_ns(accesses):.4g}n 0 $&step_limit uic",
        "rusage traniter tranpoints trantime",
        "set filetype=binary",
        "write macro.raw " + " ".join(saved),
    ]
    lines += end_state_lines()
    lines += ["shell cat /proc/$$/stat", ".endc", ".end", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.stdout.write(deck(schedule()))
