import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from datasheet import read_values  # noqa: E402

# Generates the datasheet's curves, doc/datasheet_*.png, from one signoff run of
# signoff/sram256.toml: python3 doc/datasheet_plots.py [RUN]
# RUN is the run's folder (default build/signoff/sram256); the curves read its
# spec/values.csv and the margins bench's butterfly files.
ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
BUTTERFLIES = 20
SIZE = (5.0, 3.4)


def needed(values, names):
    missing = [name for name in names if name not in values]
    if missing:
        raise SystemExit(f"values.csv has no row {', '.join(missing)}")
    return [values[name] for name in names]


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=100)
    plt.close(figure)


# ACCESS TIME PER CORNER
def corner_bars(axes, values, rows, limit, limit_label, ylabel, fontsize):
    """Transistor and model figures side by side at each corner; rows maps a label to its row names."""
    place = np.arange(len(CORNERS))
    for offset, (label, names) in zip((-0.2, 0.2), rows.items()):
        axes.bar(place + offset, needed(values, names), 0.4, label=label)
    axes.axhline(limit, color="red", linewidth=1, label=limit_label)
    axes.set_xticks(place, CORNERS)
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=fontsize)


def plot_access(values):
    figure, axes = plt.subplots(figsize=SIZE)
    corner_bars(axes, values, {"transistors (macro bench)": [f"tacc_{corner}" for corner in CORNERS],
                               "model": [f"model_tacc_{corner}" for corner in CORNERS]},
                8, "limit 8 ns", "clock to DOUT (ns)", 8)
    save(figure, "datasheet_access.png")


# BUTTERFLY
def butterfly_curves(path, vdd):
    """The two transfer curves of one margins run, each inside the rails."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 8:
        raise SystemExit(f"{path}: expected 8 columns of wrdata")
    curves = []
    for q_column, qb_column in ((1, 3), (5, 7)):
        q, qb = data[:, q_column], data[:, qb_column]
        inside = (q >= 0) & (q <= vdd) & (qb >= 0) & (qb <= vdd)
        curves.append((q[inside], qb[inside]))
    return curves


def plot_butterfly(run):
    folders = sorted((run / "spec" / "margins").glob("tt_vdd_1.0_sample_*"),
                     key=lambda folder: int(folder.name.rsplit("_", 1)[1]))[:BUTTERFLIES]
    if not folders:
        raise SystemExit(f"{run}: no margins runs at tt and 1.0 V")
    figure, axes = plt.subplots(figsize=(3.6, 3.4))
    for folder in folders:
        for q, qb in butterfly_curves(folder / "butterfly.txt", 1.0):
            axes.plot(qb, q, color="tab:blue", linewidth=0.5, alpha=0.6)
    axes.set_xlabel("qb (V)")
    axes.set_ylabel("q (V)")
    axes.set_title(f"read butterfly, tt, 1.0 V, {len(folders)} mismatch samples", fontsize=8)
    axes.set_aspect("equal")
    save(figure, "datasheet_butterfly.png")


# FAILURE PROBABILITY AGAINST SUPPLY
SUPPLIES = [("0v2", 0.2), ("0v5", 0.5), ("0v9", 0.9), ("1v0", 1.0), ("1v1", 1.1), ("1v2", 1.2),
            ("1v32", 1.32)]


def plot_failure(values):
    volts = [supply for _, supply in SUPPLIES]
    figure, axes = plt.subplots(figsize=SIZE)
    for kind in ("read", "write"):
        logs = needed(values, [f"model_log10_p_{kind}_{name}" for name, _ in SUPPLIES])
        axes.plot(volts, logs, marker="o", label=f"{kind}, one cell")
    axes.axvspan(1.0, 1.32, color="green", alpha=0.1, label="supply range")
    axes.axhline(np.log10(1 / 256), color="gray", linestyle="--", linewidth=1,
                 label="one cell of 256")
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("log10 failure probability")
    axes.set_title("model, tt, 27 C", fontsize=8)
    axes.legend(fontsize=7)
    save(figure, "datasheet_failure.png")


# UPSET AGAINST CHARGE
def plot_upset(values):
    cq, trip, model_q, bench_q = needed(values, ["model_cq_n", "model_trip_q", "model_qcrit_ss",
                                                 "qcrit"])
    vdd = 1.0
    charge = np.linspace(0, 1.2 * max(model_q, bench_q), 200)
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 3.2))
    left.plot(charge, np.minimum(charge / cq, vdd), label="swing Q/C_Q, before restoring")
    left.axhline(vdd - trip / 1000, color="gray", linestyle="--", linewidth=1,
                 label="swing to the trip point, stored 1")
    left.axhline(trip / 1000, color="gray", linestyle=":", linewidth=1,
                 label="swing to the trip point, stored 0")
    left.axvline(model_q, color="tab:orange", label=f"Q_crit model {model_q:.2f} fC")
    left.axvline(bench_q, color="tab:red", label=f"Q_crit bench {bench_q:.2f} fC")
    left.set_xlabel("charge at the storage node (fC)")
    left.set_ylabel("storage node swing (V)")
    left.set_title("ss, 1.0 V, -40 C", fontsize=8)
    left.legend(fontsize=6)
    corner_bars(right, values, {"qcrit bench": [f"qcrit_every_corner__{corner}" for corner in CORNERS],
                                "model": [f"model_qcrit__{corner}" for corner in CORNERS]},
                2, "limit 2 fC (ss)", "critical charge (fC)", 6)
    save(figure, "datasheet_upset.png")


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "signoff" / "sram256"
    values = read_values(run / "spec" / "values.csv")
    plot_access(values)
    plot_butterfly(run)
    plot_failure(values)
    plot_upset(values)


if __name__ == "__main__":
    main(sys.argv)
