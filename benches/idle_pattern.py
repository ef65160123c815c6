"""Writer of benches/macro_idle.sp, the whole macro idle for its leakage.

Run `python3 benches/idle_pattern.py > benches/macro_idle.sp` after a change here. The start state is
the macro bench's, set by initial condition, since an operating point of the macro does not converge
and a failed one leaves latches metastable.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import macro_pattern as pattern  # noqa: E402

SETTLE_NS = 30.0
AVERAGE_NS = 10.0


def deck():
    ports = pattern.PORTS
    stop = SETTLE_NS + AVERAGE_NS
    lines = pattern.top_lines("sram256 idle leakage: the whole macro, clock and every input low",
                              "benches/idle_pattern.py")
    lines += [
        "",
        "* INPUTS",
        "* Held low, so that no input source feeds the macro and the supply carries all of its leakage.",
    ]
    for port in ports:
        lines.append(f"V{port.lower()} {port.lower()} 0 0")

    lines += ["", "* START STATE"]
    lines += pattern.start_lines(0)

    saved = ["i(vdd)", "v(vdd)", "v(dout)", "v(x1.xctrl.pulse)"]
    saved += [f"v({pattern.local_wordline(r, g)})" for r in range(pattern.ROWS) for g in range(pattern.GROUPS)]
    lines += ["", "* RUN"] + pattern.save_lines(saved)
    lines.append(".option klu")
    lines.append(f".tran 0.1n {stop:g}n uic")
    lines += [
        "",
        ".control",
        "run",
        "rusage traniter tranpoints trantime",
        "let vsupply = v(vdd)[0]",
        # a sourcing supply's current is negative
        f"meas tran iearly avg i(vdd) from={SETTLE_NS - AVERAGE_NS:g}n to={SETTLE_NS:g}n",
        f"meas tran ilate avg i(vdd) from={SETTLE_NS:g}n to={stop:g}n",
        "let i_ua = -ilate*1e6",
        "let drift_pct = 100*(iearly - ilate)/ilate",
        f"meas tran pulse_max max v(x1.xctrl.pulse) from={SETTLE_NS:g}n to={stop:g}n",
        "let pulse_max_pct = 100*pulse_max/vsupply",
    ]
    wordlines = [f"v({pattern.local_wordline(r, g)})" for r in range(pattern.ROWS) for g in range(pattern.GROUPS)]
    lines.append("let wl_max = 0")
    for wordline in wordlines:
        lines.append(f"meas tran wl max {wordline} from={SETTLE_NS:g}n to={stop:g}n")
        lines.append("if wl > wl_max")
        lines.append("  let wl_max = wl")
        lines.append("end")
    lines += [
        "let wl_max_pct = 100*wl_max/vsupply",
        'echo "i_ua = $&i_ua"',
        'echo "drift_pct = $&drift_pct"',
        'echo "pulse_max_pct = $&pulse_max_pct"',
        'echo "wl_max_pct = $&wl_max_pct"',
        "shell cat /proc/$$/stat",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.stdout.write(deck())
