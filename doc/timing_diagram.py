import glob
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import macro_measure as macro  # noqa: E402
import min_period_pattern as pattern  # noqa: E402

# Draws doc/timing_diagram.png from one run of the shortest-period bench:
# python3 doc/timing_diagram.py build/min_period/6_3 "commit X"
SIGNALS = ["v(clk)", "v(ra0)", "v(ca0)", "v(we)", "v(din)", "v(dout)"]
LABELS = ["CLK", "RA0", "CA0", "WE", "DIN", "DOUT"]
CYCLES = (1, 5)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: timing_diagram.py RUN_FOLDER 'RUN NAME'")
    raws = glob.glob(os.path.join(argv[1], "spec", "min_period", "*", "min_period.raw"))
    if len(raws) != 1:
        raise SystemExit(f"{argv[1]}: {len(raws)} min_period.raw files, expected 1")
    waves = macro.read_raw(raws[0])
    missing = [name for name in SIGNALS + ["v(period_probe)", "v(high_probe)"] if name not in waves]
    if missing:
        raise SystemExit(f"{raws[0]}: no {', '.join(missing)}")
    period = float(waves["v(period_probe)"][0])
    high = float(waves["v(high_probe)"][0])
    vdd = float(waves["v(clk)"].max())
    start = pattern.edge_ns(CYCLES[0], period) - 1.0
    stop = pattern.edge_ns(CYCLES[1], period)
    time = waves["time"] * 1e9
    inside = (time >= start) & (time <= stop)

    figure, axes = plt.subplots(len(SIGNALS), 1, figsize=(7.0, 4.6), sharex=True)
    for axis, name, label in zip(axes, SIGNALS, LABELS):
        axis.plot(time[inside], waves[name][inside] / vdd, linewidth=1)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
        axis.set_yticks([])
        axis.set_ylim(-0.15, 1.15)
    accesses = pattern.schedule()
    for index in range(CYCLES[0], CYCLES[1]):
        edge = pattern.edge_ns(index, period)
        for axis in axes:
            axis.axvline(edge, color="grey", linewidth=0.5, linestyle=":")
        axes[0].text(edge + 0.1, 1.2, f"{accesses[index].kind} r{accesses[index].row} c{accesses[index].column}",
                     fontsize=6)
        if accesses[index].kind == "read":
            cross = macro.crossings(waves["time"], waves["v(dout)"], vdd / 2, edge * 1e-9, (edge + period) * 1e-9)
            if cross:
                axes[-1].annotate("", xy=(cross[0] * 1e9, 0.5), xytext=(edge, 0.5),
                                  arrowprops={"arrowstyle": "<->", "linewidth": 0.7})
                axes[-1].text(edge + 0.1, 0.62, f"access {cross[0] * 1e9 - edge:.2f} ns", fontsize=6)
    # inputs change at the falling edge, so the low time is their setup and the high time their hold
    edge = pattern.edge_ns(CYCLES[0] + 1, period)
    axes[1].annotate("", xy=(edge, 0.5), xytext=(edge - (period - high), 0.5),
                     arrowprops={"arrowstyle": "<->", "linewidth": 0.7})
    axes[1].text(edge - (period - high) + 0.1, 0.62, f"setup {period - high:g} ns", fontsize=6)
    axes[1].annotate("", xy=(edge - period + high, 0.2), xytext=(edge - period, 0.2),
                     arrowprops={"arrowstyle": "<->", "linewidth": 0.7})
    axes[1].text(edge - period + 0.1, 0.3, f"hold {high:g} ns", fontsize=6)
    axes[-1].set_xlabel(f"time (ns); ss, period {period:g} ns, high {high:g} ns; {argv[2]}", fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "timing_diagram.png", dpi=100)


if __name__ == "__main__":
    main(sys.argv)
