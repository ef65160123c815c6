import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))
from bench_cost import CostError, cpu_seconds  # noqa: E402

FIGURES = ["period_ns", "high_ns", "low_ns", "good_reads", "reads", "disturbed_cells",
           "dout_changes_in_writes", "passed", "t_access_ns", "t_dout_change_ns"]


class TableError(Exception):
    pass


def read_post(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            if not equals:
                raise TableError(f"{path}: unparsed line {line.strip()!r}")
            try:
                figures[name.strip()] = float(value)
            except ValueError as error:
                raise TableError(f"{path}: unparsed line {line.strip()!r}") from error
    return figures


def read_run(folder):
    """Figures and ngspice CPU seconds of the one min_period run in a signoff sim folder."""
    bench = os.path.join(folder, "spec", "min_period")
    runs = sorted(os.listdir(bench)) if os.path.isdir(bench) else []
    if len(runs) != 1:
        raise TableError(f"{bench}: {len(runs)} runs, expected 1")
    run = os.path.join(bench, runs[0])
    post = os.path.join(run, "post.log")
    if not os.path.exists(post):
        raise TableError(f"{run}: no post.log, the run or its measurement failed")
    figures = read_post(post)
    # a run with a wrong read has no access time of a right one only if none was right
    wanted = [name for name in FIGURES if name != "t_access_ns" or figures.get("good_reads", 0) > 0]
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise TableError(f"{post}: no {', '.join(missing)}")
    try:
        with open(os.path.join(run, "run.log"), errors="replace") as handle:
            figures["cpu_minutes"] = cpu_seconds(handle.read(), os.path.join(run, "run.log")) / 60
    except (CostError, OSError) as error:
        raise TableError(str(error)) from error
    return figures


def table(runs):
    lines = ["| period (ns) | high (ns) | low (ns) | good reads | disturbed cells | DOUT edges in writes "
             "| access (ns) | earliest DOUT change (ns) | result | ngspice CPU minutes |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for figures in sorted(runs, key=lambda f: (-f["period_ns"], -f["high_ns"])):
        access = f"{figures['t_access_ns']:.2f}" if "t_access_ns" in figures else "none"
        lines.append(
            f"| {figures['period_ns']:g} | {figures['high_ns']:g} | {figures['low_ns']:g} "
            f"| {figures['good_reads']:.0f} of {figures['reads']:.0f} | {figures['disturbed_cells']:.0f} "
            f"| {figures['dout_changes_in_writes']:.0f} | {access} | {figures['t_dout_change_ns']:.2f} "
            f"| {'pass' if figures['passed'] else 'fail'} | {figures['cpu_minutes']:.1f} |")
    total = sum(figures["cpu_minutes"] for figures in runs)
    lines.append(f"| all | | | | | | | | | {total:.1f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print("usage: min_period_table.py RUN_FOLDER...", file=sys.stderr)
        return 2
    try:
        runs = [read_run(folder) for folder in argv[1:]]
    except (TableError, OSError) as error:
        print(f"min_period_table: {error}", file=sys.stderr)
        return 1
    print(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
