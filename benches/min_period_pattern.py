"""Short access pattern for the shortest clock period and high and low times, and the writer of
benches/min_period.sp.

Run `python3 benches/min_period_pattern.py > benches/min_period.sp` after a change here. The deck's
period and high time are parameters (period_ns, high_ns), so that one deck is swept with
`signoff sim benches/min_period.toml min_period --at period_ns=...`, and
benches/min_period_measure.py reads them back from the run's own waveforms.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import macro_pattern as pattern  # noqa: E402

FIRST_EDGE_NS = 3.0
PERIOD_NS = 10.0
HIGH_NS = 5.0


def schedule():
    """Both data values written and read at two addresses, with row and column both changing every cycle."""
    first = 1 - pattern.initial_state(5, 10)
    second = 1 - pattern.initial_state(10, 5)
    return [
        pattern.Access("write", 5, 10, first, "pattern"),
        pattern.Access("write", 10, 5, second, "pattern"),
        pattern.Access("read", 5, 10, first, "pattern"),
        pattern.Access("read", 10, 5, second, "pattern"),
        pattern.Access("write", 5, 10, 1 - first, "pattern"),
        pattern.Access("write", 10, 5, 1 - second, "pattern"),
        # a third cell, never written, so that the next read needs a DOUT edge of its own
        pattern.Access("read", 15, 15, pattern.initial_state(15, 15), "pattern"),
        pattern.Access("read", 5, 10, 1 - first, "pattern"),
        pattern.Access("read", 10, 5, 1 - second, "pattern"),
    ]


def edge_ns(index, period_ns, high_ns=0.0, offset_ns=0.0):
    return FIRST_EDGE_NS + index * period_ns + high_ns + offset_ns


def final_state(accesses):
    return pattern.final_state(accesses)


# DECK TIMES
# Every time in the deck is an expression over the two parameters, in ns.
def at(index, high=False, offset_ns=0.0):
    text = f"{FIRST_EDGE_NS + offset_ns:g}+{index}*period_ns"
    if high:
        text += "+high_ns"
    return "{(" + text + ")*1e-9}"


def clock_points(accesses):
    points = [("0", "0")]
    for index in range(len(accesses)):
        points += [(at(index), "0"), (at(index, offset_ns=pattern.EDGE_NS), "{vdd}"),
                   (at(index, True), "{vdd}"), (at(index, True, pattern.EDGE_NS), "0")]
    return points


def input_points(accesses, name):
    """Each input moves to the next access's level at the falling clock edge, as a launching flop on that edge does."""
    levels = pattern.input_levels(accesses)
    value = levels[0][name]
    points = [("0", "{vdd}" if value else "0")]
    for index in range(1, len(accesses)):
        new = levels[index][name]
        if new == value:
            continue
        points += [(at(index - 1, True), "{vdd}" if value else "0"),
                   (at(index - 1, True, pattern.EDGE_NS), "{vdd}" if new else "0")]
        value = new
    return points


def pwl(points):
    pairs = [f"{t} {v}" for t, v in points]
    rows = [" ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
    return "pwl(" + "\n+ ".join(rows) + ")"


def deck(accesses):
    ports = pattern.PORTS
    lines = pattern.top_lines("sram256 shortest clock period and high and low times: two addresses, both data values",
                              "benches/min_period_pattern.py", [f".param period_ns={PERIOD_NS:g} high_ns={HIGH_NS:g}"])
    lines += [
        "",
        "* PARAMETERS, saved with the waves so that the measurement reads the run's own",
        "Vperiod period_probe 0 {period_ns}",
        "Vhigh high_probe 0 {high_ns}",
        "",
        f"* INPUTS, {pattern.SOURCE_OHMS} Ohm source impedance, {pattern.EDGE_NS * 1000:.0f} ps edges",
    ]
    for port in ports:
        name = port.lower()
        points = clock_points(accesses) if port == "CLK" else input_points(accesses, port)
        lines.append(f"V{name} {name}_src 0 {pwl(points)}")
        lines.append(f"R{name} {name}_src {name} {pattern.SOURCE_OHMS}")

    lines += ["", "* START STATE"]
    lines += pattern.start_lines(1 - pattern.first_read_data(accesses))

    saved = [f"v({p.lower()})" for p in ports]
    saved += ["v(dout)", "v(period_probe)", "v(high_probe)", "i(vdd)"]
    every_q = [f"v({pattern.cell_node(r, c, 'q')})" for r in range(pattern.ROWS)
               for c in range(pattern.COLUMNS)]
    lines += ["", "* RUN"] + pattern.save_lines(saved) + pattern.save_lines(every_q)
    # the macro bench's own solver settings, so that both read the same access
    lines.append(".option reltol=1e-3")
    lines.append(".option klu")
    lines.append(f".tran 0.1n {at(len(accesses))} uic")
    lines += [
        "",
        ".control",
        "run",
        "rusage traniter tranpoints trantime",
        "set filetype=binary",
        "write min_period.raw " + " ".join(saved),
    ]
    lines += pattern.end_state_lines()
    lines += ["shell cat /proc/$$/stat", ".endc", ".end", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.stdout.write(deck(schedule()))
