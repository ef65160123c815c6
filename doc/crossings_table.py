import re
import sys
from pathlib import Path

# Generates the result tables of doc/crossings.md from the logs that make crossings
# leaves in build/crossings/: python3 doc/crossings_table.py

CROSSINGS = [
    ("ss_hot_low", "ss, 1.0 V, 125 C"),
    ("ff_hot_low", "ff, 1.0 V, 125 C"),
    ("ff_cold_high", "ff, 1.32 V, -40 C"),
    ("tt_low", "tt, 1.0 V, 27 C"),
    ("tt_high", "tt, 1.32 V, 27 C"),
]
PARTS = ("cells", "macro", "sampled")
SHOWN = {
    "macro": ["good_reads", "t_access_ns", "bl_split_mv", "energy_pj", "disturbed_cells",
              "dout_changes_in_writes", "apart_reads", "write_q_at_close_mv",
              "wl_unselected_max_pct", "idle_bl_min_pct"],
    "write_time": ["delivered_ns", "shortest_ns", "pulse_ratio"],
    "strike": ["held"],
    "qcrit": ["qcrit_fc"],
    "standby": ["i_ua", "ig_pd_na"],
    "node_cap": ["cq_n_ff", "cx_n_ff", "ratio_n", "cq_p_ff", "cx_p_ff", "ratio_p"],
}
STATISTICS = {
    "read SNM (mV)": ("rsnm_mean_tt", "rsnm_sigma_tt"),
    "write margin (mV)": ("wm_mean_tt", "wm_sigma_tt"),
    "sense amplifier offset (mV)": ("sa_offset_mean_ss", "sa_offset_sigma_ss"),
}


def bench_figures(text):
    """Figures printed as 'BENCH WHERE: name=value, ...', by bench."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"(\w+) [^:]*: (\w+=.*)$", line)
        if match and match.group(1) in SHOWN:
            pairs = dict(pair.split("=", 1) for pair in match.group(2).split(", "))
            figures[match.group(1)] = pairs
    return figures


def row_values(text):
    """Values of the 'row NAME, STATUS: VALUE ...' lines."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"row (\w+), [^:]*: (-?[\d.e+-]+)", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def excursion(figures):
    cases = {name: float(value) for name, value in figures.items() if name.startswith("exc_")}
    worst = max(cases, key=cases.get)
    return f"{cases[worst]:.0f} mV ({worst[4:-3]})"


def table(name, title, folder):
    logs = {part: (folder / f"{name}_{part}.log").read_text() for part in PARTS}
    figures = bench_figures(logs["cells"] + logs["macro"])
    sampled = logs["sampled"]
    rows = row_values(sampled)
    lines = [f"### {title}", "", "| bench | figure | value |", "|---|---|---|"]
    for bench, names in SHOWN.items():
        if bench not in figures:
            lines.append(f"| {bench} | (no figures printed) | |")
            continue
        for figure in names:
            lines.append(f"| {bench} | {figure} | {figures[bench].get(figure, 'not printed')} |")
        if bench == "strike":
            lines.append(f"| strike | largest excursion | {excursion(figures[bench])} |")
    for label, (mean, sigma) in STATISTICS.items():
        if mean in rows and sigma in rows:
            low = rows[mean] - 4 * rows[sigma]
            lines.append(f"| 200 samples | {label}: mean, sigma, mean - 4 sigma "
                         f"| {rows[mean]:.1f}, {rows[sigma]:.2f}, {low:.1f} |")
        else:
            lines.append(f"| 200 samples | {label} | not printed |")
    for part in PARTS:
        last = (logs[part].strip().splitlines() or [""])[-1]
        status = last if last.startswith("exit status") else "not recorded"
        lines.append(f"| signoff sim, {part} | exit | {status} |")
    return "\n".join(lines)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
    print("\n\n".join(table(name, title, folder) for name, title in CROSSINGS))


if __name__ == "__main__":
    main()
