import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["flow/config.mk", "flow/constraint.sdc", "flow/make_tracks.tcl", "flow/fastroute.tcl",
           "flow/post_cts.tcl", "rtl/march_bist.sv"]
NUM_CORES = 2
OR_SEED = 42
LIBERTY = {
    "slow": "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DESIGN = "march_bist"

# One session a corner: the routed database, that corner's Liberty alone, the
# flow's extraction and the SDC as committed, on the built tree.
MEASURE_TCL = """\
set ::clock_tree_built 1
read_db {odb}
read_liberty {liberty}
read_spef {spef}
read_sdc {sdc}
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -format end -group_path_count 100000 -endpoint_path_count 1 -digits 4
report_checks -path_delay min -format end -group_path_count 100000 -endpoint_path_count 1 -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
write_sdc {readback}
set cells 0
foreach inst [[ord::get_db_block] getInsts] {{
    if {{![string match "*fill*" [[$inst getMaster] getName]]}} {{ incr cells }}
}}
puts "cells $cells"
"""


class FlowError(Exception):
    pass


# REPORT PARSING

ENDPOINT = re.compile(r"^\S+(?: \(\S+\))?\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
SECTIONS = {"max_delay/setup group ": "max", "min_delay/hold group ": "min"}


def endpoint_slacks(text):
    """Slack of every endpoint from report_checks -format end, for setup (max) and hold (min)."""
    slacks = {"max": [], "min": []}
    kind = None
    for line in text.splitlines():
        heading = [value for prefix, value in SECTIONS.items() if line.startswith(prefix)]
        if heading:
            kind = heading[0]
            continue
        if kind is None or not line.strip() or line.startswith(("Endpoint", "---", " ")):
            continue
        match = ENDPOINT.match(line)
        if match is None:
            if line.startswith(("worst slack", "cells ", "[", "OpenROAD", "Features", "This program",
                                "Components")):
                kind = None
                continue
            raise FlowError(f"unparsed line in the endpoint table: {line}")
        required, arrival, slack = (float(value) for value in match.groups()[:3])
        if match[4] == ("MET" if slack < 0 else "VIOLATED"):
            raise FlowError(f"slack and verdict disagree: {line}")
        slacks[kind].append(slack)
    return slacks


def worst_slacks(text):
    """Worst setup and hold slack in ns over every endpoint, checked against report_worst_slack."""
    slacks = endpoint_slacks(text)
    worst = {}
    for kind in ("max", "min"):
        if not slacks[kind]:
            raise FlowError(f"no endpoint with a {'setup' if kind == 'max' else 'hold'} check")
        matches = re.findall(rf"^worst slack {kind} (\S+)$", text, re.MULTILINE)
        if len(matches) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(matches)}")
        try:
            reported = float(matches[0])
        except ValueError:
            raise FlowError(f"worst slack {kind}: not a number: {matches[0]}") from None
        worst[kind] = min(slacks[kind])
        if not abs(reported - worst[kind]) <= 1e-3:
            raise FlowError(f"worst slack {kind} is {matches[0]}, the endpoints' least is {worst[kind]}")
    return worst["max"], worst["min"]


def check_setup_clean(text):
    """Fail unless check_setup found nothing: no unclocked register, unconstrained endpoint or loop."""
    match = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise FlowError("no check_setup report")
    findings = [line for line in match[1].splitlines() if line.strip()]
    if findings:
        raise FlowError("check_setup: " + "; ".join(findings[:5]))


def derate_pct(sdc_text):
    """The least derate in percent, early and late on cell and net delays of data and clock paths."""
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        options = [word for word in words[1:] if word.startswith("-")]
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1:
            continue  # a derate on named instances or nets is not the global one
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowError(f"unparsed derate: {line}") from None
        edges = [edge for edge in ("early", "late") if f"-{edge}" in options] or ["early", "late"]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in options]
        if not kinds:
            if "-cell_check" in options:
                continue
            kinds = ["cell_delay", "net_delay"]
        paths = [path for path in ("data", "clock") if f"-{path}" in options] or ["data", "clock"]
        for edge in edges:
            for kind in kinds:
                for path in paths:
                    factors[(edge, kind, path)] = factor
    margins = []
    for edge in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            for path in ("data", "clock"):
                if (edge, kind, path) not in factors:
                    raise FlowError(f"no {edge} derate on {kind.replace('_', ' ')}s of {path} paths")
                factor = factors[(edge, kind, path)]
                margins.append(100 * (1 - factor) if edge == "early" else 100 * (factor - 1))
    return min(margins)


def period_ns(sdc_text):
    """The period of the one clock that the SDC creates."""
    periods = re.findall(r"^create_clock .*-period (\S+)", sdc_text, re.MULTILINE)
    if len(periods) != 1:
        raise FlowError(f"expected one clock, found {len(periods)}")
    try:
        return float(periods[0])
    except ValueError:
        raise FlowError(f"clock period: not a number: {periods[0]}") from None


def route_violations(drc_report, route_log):
    """Routing DRC violations from the detailed router's report, checked against its log."""
    listed = 0
    for line in drc_report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            listed += 1
        elif not line[0].isspace():
            raise FlowError(f"unparsed line in the DRC report: {line}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FlowError("the router's log gives no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"the router's log gives {counts[-1]} violations and its report lists {listed}")
    return listed


def antenna_violations(route_log):
    """Net and pin antenna violations of the last check after detailed routing."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", route_log)
    if not nets or not pins:
        raise FlowError("the router's log gives no antenna check")
    return int(nets[-1]) + int(pins[-1])


def cell_count(text):
    matches = re.findall(r"^cells (\d+)$", text, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError("no cell count")
    return int(matches[0])


# RUN

def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from error


def run(command, log, cwd):
    # Yosys's abc can hang without a terminal when TMPDIR is a long path, so it gets /tmp.
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=cwd, stdout=handle, stderr=subprocess.STDOUT,
                                env=environment).returncode
    if status != 0:
        raise FlowError(f"{' '.join(command[:3])} ... failed with status {status}, see {log}")


def measure():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    run_dir = os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "flow")), "flow_run")
    if os.path.exists(run_dir):
        shutil.rmtree(run_dir)
    os.makedirs(run_dir)
    for source in SOURCES:
        shutil.copy(os.path.join(ROOT, source), run_dir)

    work = os.path.join(run_dir, "work")
    begin = time.monotonic()
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={run_dir}/config.mk", f"WORK_HOME={work}",
         f"NUM_CORES={NUM_CORES}", f"OR_SEED={OR_SEED}", "finish"],
        os.path.join(run_dir, "flow.log"), run_dir)
    minutes = (time.monotonic() - begin) / 60

    results = os.path.join(work, "results", "ihp-sg13g2", DESIGN, "base")
    reports = os.path.join(work, "reports", "ihp-sg13g2", DESIGN, "base")
    logs = os.path.join(work, "logs", "ihp-sg13g2", DESIGN, "base")
    route_log = read(os.path.join(logs, "5_2_route.log"))
    figures = {"violations": route_violations(read(os.path.join(reports, "5_route_drc.rpt")), route_log)
               + antenna_violations(route_log)}

    slacks = {}
    readbacks = []
    cells = None
    for corner, liberty in LIBERTY.items():
        odb = os.path.join(results, "6_final.odb")
        spef = os.path.join(results, "6_final.spef")
        for path in (odb, spef):
            if not os.path.isfile(path):
                raise FlowError(f"{path}: missing")
        readback = os.path.join(run_dir, f"readback_{corner}.sdc")
        script = os.path.join(run_dir, f"measure_{corner}.tcl")
        with open(script, "w") as handle:
            handle.write(MEASURE_TCL.format(
                odb=odb, liberty=os.path.join(flow_home, "platforms", "ihp-sg13g2", liberty), spef=spef,
                sdc=os.path.join(run_dir, "constraint.sdc"), readback=readback))
        log = os.path.join(run_dir, f"measure_{corner}.log")
        run(["openroad", "-no_init", "-exit", "-threads", str(NUM_CORES), script], log, run_dir)
        text = read(log)
        check_setup_clean(text)
        slacks[corner] = worst_slacks(text)
        cells = cell_count(text)
        readbacks.append(read(readback))

    figures["period_ns"] = max(period_ns(text) for text in readbacks)
    figures["derate_pct"] = min(derate_pct(text) for text in readbacks)
    for corner, (setup, hold) in slacks.items():
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    return figures, cells, minutes


def main():
    try:
        figures, cells, minutes = measure()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: {cells} cells without fill, the flow took {minutes:.1f} minutes", file=sys.stderr)
    for name in ("violations", "period_ns", "derate_pct", "setup_slack_slow_ns", "setup_slack_fast_ns",
                 "hold_slack_slow_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
