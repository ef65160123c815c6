"""CPU minutes of ngspice for every bench of a finished signoff run.

    python3 doc/bench_cost.py build/signoff/sram256

Every run folder under spec/BENCH/ holds a run.log (a deck) or a command.log (a command bench).
Each deck prints ngspice's own process status at its end, and the model bench copies the last
status line of each of its decks into its own log. A run log
without one fails, except for the benches that run no ngspice. ngspice's `rusage totalcputime`
can't serve: this build prints the elapsed time under that name.
"""
import os
import re
import sys

# A deck ends with `shell cat /proc/$$/stat`, ngspice's own process status: the process id, the
# command in parentheses, then the fields from the state on, with user and system time in clock
# ticks as the 12th and 13th of those (proc(5)).
STAT_LINE = re.compile(r"(\d+) \(ngspice\) (.*)$")
UTIME_FIELD = 11
STIME_FIELD = 12

# Command benches that run no ngspice: the logic's bench in Icarus, the controller through
# OpenROAD, and the stack separation read from the GDS.
NO_SPICE = {"bist", "flow", "separation"}


class CostError(Exception):
    pass


def cpu_seconds(text, source="run.log", ticks=None):
    """ngspice's CPU seconds in one run log, summed over its ngspice processes.

    A process that printed its status more than once (a deck's control lines run in a loop) is
    counted by its last line, since the times only grow.
    """
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    processes = {}
    for line in text.splitlines():
        if "(ngspice)" not in line:
            continue
        # ngspice's own output may sit ahead of the status on its line, since the shell
        # writes past ngspice's buffer
        match = STAT_LINE.search(line.strip())
        fields = match.group(2).split() if match else []
        if len(fields) <= STIME_FIELD or not all(field.lstrip("-").isdigit() for field in fields[1:STIME_FIELD + 1]):
            raise CostError(f"{source}: garbled ngspice status {line.strip()[:60]!r}")
        processes[match.group(1)] = (int(fields[UTIME_FIELD]) + int(fields[STIME_FIELD])) / ticks
    if not processes:
        raise CostError(f"{source}: no ngspice status line")
    return sum(processes.values())


def run_logs(spec_folder, bench):
    """The log of every run: run.log of a deck, command.log of a command bench."""
    logs = []
    for folder, _, files in os.walk(os.path.join(spec_folder, bench)):
        for name in ("run.log", "command.log"):
            if name in files:
                logs.append(os.path.join(folder, name))
                break
    return sorted(logs)


def bench_costs(run_folder, ticks=None):
    """(bench, runs, CPU minutes or None, longest run's minutes or None) for every bench."""
    spec_folder = os.path.join(run_folder, "spec")
    if not os.path.isdir(spec_folder):
        raise CostError(f"{spec_folder}: no such folder")
    benches = sorted(name for name in os.listdir(spec_folder)
                     if os.path.isdir(os.path.join(spec_folder, name)))
    if not benches:
        raise CostError(f"{spec_folder}: no bench folders")
    rows = []
    for bench in benches:
        logs = run_logs(spec_folder, bench)
        if not logs:
            raise CostError(f"{os.path.join(spec_folder, bench)}: no run.log or command.log")
        if bench in NO_SPICE:
            rows.append((bench, len(logs), None, None))
            continue
        seconds = []
        for path in logs:
            with open(path, errors="replace") as handle:
                seconds.append(cpu_seconds(handle.read(), path, ticks))
        rows.append((bench, len(logs), sum(seconds) / 60, max(seconds) / 60))
    return rows


def table(rows):
    lines = ["| bench | runs | ngspice CPU minutes | longest run |", "|---|---|---|---|"]
    total = 0.0
    for bench, runs, minutes, longest in sorted(rows, key=lambda row: -(row[2] or 0)):
        if minutes is None:
            lines.append(f"| {bench} | {runs} | no ngspice | |")
            continue
        total += minutes
        lines.append(f"| {bench} | {runs:,} | {minutes:.1f} | {longest:.2f} |")
    lines.append(f"| all | | {total:.1f} | |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: bench_cost.py RUN_FOLDER (for example build/signoff/sram256)", file=sys.stderr)
        return 2
    try:
        rows = bench_costs(argv[1])
    except (CostError, OSError) as error:
        print(f"bench_cost: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
