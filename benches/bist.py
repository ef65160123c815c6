import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["tb/march_bist_tb.sv", "tb/sram256_behav.sv", "rtl/march_bist.sv"]
FAILMAP = "tests/cases/failmap_low_supply.txt"
RESET_BITS = 12  # done, pass, ra, ca, we, din

# TESTS
# mode 0 runs March C- (10 operations an address), mode 1 March SS (22).
MODES = {0: "march_c", 1: "march_ss"}
OPERATIONS = {0: 2560, 1: 5632}

# PLANTED MEMORY FAULTS
# The victim sits at row 5, column 10. Each coupling fault and decoder fault
# is planted once with its other cell at a lower address (the neighbour in
# the row) and once at a higher one (the same column a row on).
VICTIM = 90
AGGRESSORS = {"below": 89, "above": 106}
CELL_FAULTS = ["sa0", "sa1", "tf_up", "tf_down"]
# A deceptive read-disturb returns the right value and flips the cell after
# the read. March C- never reads a cell twice before writing it, so it misses
# this fault by design; the miss is listed, and March SS must catch it.
DECEPTIVE = "drdf"
EXPECTED_MISSES = {(0, DECEPTIVE)}
COUPLING_FAULTS = ["cfin_up", "cfin_down",
                   "cfid_up_0", "cfid_up_1", "cfid_down_0", "cfid_down_1",
                   "cfst_0_0", "cfst_0_1", "cfst_1_0", "cfst_1_1"]
DECODER_FAULTS = ["af_shared", "af_two_cells"]
# Idempotent coupling from address 254 into 255 sets 255 to 1 on the last
# fall of 254, in the descending element before the final (r0), so only the
# last read of either test sees it; pass must take that read's judgement.
LAST_READ_CASE = ("cfid_down_1_last", ["+fault=cfid_down_1", "+victim=255", "+aggressor=254"])

CASE_LINE = re.compile(
    r"^BIST CASE (?P<name>\S+) mode=(?P<mode>[01]) kind=(?P<kind>clean|fault) macro_faults=(?P<macro_faults>\d+) "
    r"ops=(?P<ops>\d+) errors=(?P<errors>\d+) addresses=(?P<addresses>\d+) "
    r"done=(?P<done>[01xz]) pass=(?P<pass>[01xz])$")
RESET_LINE = re.compile(r"^BIST RESET bits=(?P<bits>\d+) unknown=(?P<unknown>\d+) "
                        r"released_unknown=(?P<released_unknown>\d+) high=(?P<high>\d+)$")
FAILMAP_KINDS = ("read_disturb", "write_fail")


class BenchError(Exception):
    pass


# PARSING

def read_failmap(text):
    """Entries (address, kind) of a fault map; lines starting with # are comments."""
    entries = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        if len(words) != 2 or not words[0].isdigit() or words[1] not in FAILMAP_KINDS:
            raise BenchError(f"fault map line {number}: expected 'ADDRESS KIND': {line}")
        address = int(words[0])
        if address > 255:
            raise BenchError(f"fault map line {number}: address {address} is outside the array")
        entries.append((address, words[1]))
    if not entries:
        raise BenchError("the fault map holds no cell")
    return entries


def parse_case(text, name, mode, faulty, macro_faults=0):
    """The testbench's result of one run: its own errors, whether it is a miss, and its addresses."""
    lines = text.splitlines()
    if "BIST END" not in lines:
        raise BenchError(f"{name}: the testbench did not finish")
    found = [CASE_LINE.match(line) for line in lines if line.startswith("BIST CASE")]
    if len(found) != 1 or found[0] is None:
        raise BenchError(f"{name}: expected one well-formed BIST CASE line")
    case = found[0]
    if case["name"] != name or case["kind"] != ("fault" if faulty else "clean") or int(case["mode"]) != mode:
        raise BenchError(f"{name}: the testbench reports case {case['name']} ({case['kind']}, mode {case['mode']})")
    if int(case["macro_faults"]) != macro_faults:
        raise BenchError(f"{name}: the model planted {case['macro_faults']} fault map cells, not {macro_faults}")
    errors = int(case["errors"])
    missed = False
    if not faulty:
        if case["done"] != "1" or case["pass"] != "1" or int(case["ops"]) != OPERATIONS[mode]:
            errors += 1
    elif case["done"] != "1":
        errors += 1
    elif case["pass"] != "0":
        missed = True
    if missed != any(line == f"BIST MISS {name}" for line in lines):
        raise BenchError(f"{name}: the testbench's miss line disagrees with its result")
    return errors, missed, int(case["addresses"])


def parse_reset(text):
    """Output bits unknown in reset or after its release (the most in one cycle, added), and bits at 1."""
    lines = text.splitlines()
    if "BIST END" not in lines:
        raise BenchError("reset: the testbench did not finish")
    found = [RESET_LINE.match(line) for line in lines if line.startswith("BIST RESET")]
    if len(found) != 1 or found[0] is None:
        raise BenchError("reset: expected one well-formed BIST RESET line")
    if int(found[0]["bits"]) != RESET_BITS:
        raise BenchError(f"reset: {found[0]['bits']} output bits checked, not {RESET_BITS}")
    reset = found[0]
    return int(reset["unknown"]) + int(reset["released_unknown"]), int(reset["high"])


# JUDGEMENT

def tally(results):
    """Figures of the runs, each given as (mode, case, errors, missed, addresses).

    A failure is a failed check, a fault-free run that fails, or a fault that
    should have been caught and wasn't. The deceptive read-disturb's miss by
    March C- is counted on its own."""
    failures = 0
    addresses = {}
    deceptive = {}
    for mode, name, errors, missed, seen in results:
        if mode not in MODES:
            raise BenchError(f"{name}: unknown mode {mode}")
        failures += errors
        if missed and (mode, name) not in EXPECTED_MISSES:
            failures += 1
        if name == "clean":
            addresses[mode] = seen
        if name == DECEPTIVE:
            deceptive[mode] = int(missed)
    for mode, test in MODES.items():
        if mode not in addresses:
            raise BenchError(f"no fault-free run of {test}")
        if mode not in deceptive:
            raise BenchError(f"no run of {test} with the deceptive read-disturb")
    return {"failures": failures, "addresses": min(addresses.values()),
            "march_c_missed_deceptive": deceptive[0], "march_ss_missed_deceptive": deceptive[1]}


# RUN

def simulate(folder, arguments):
    result = subprocess.run(["vvp", "-n", "march_bist_tb.vvp"] + arguments, cwd=folder,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "ERROR" in output or "FATAL" in output:
        raise BenchError(f"vvp {' '.join(arguments)} failed (status {result.returncode}):\n{output[-2000:]}")
    return result.stdout


def cases(folder, failmap):
    """(name, plusargs, fault map cells) for the fault-free run and every planted fault."""
    yield "clean", ["+clean"], 0
    for fault in CELL_FAULTS + [DECEPTIVE, "af_no_cell"]:
        yield fault, [f"+fault={fault}", f"+victim={VICTIM}"], 0
    for fault in COUPLING_FAULTS + DECODER_FAULTS:
        for place, aggressor in AGGRESSORS.items():
            yield f"{fault}_{place}", [f"+fault={fault}", f"+victim={VICTIM}", f"+aggressor={aggressor}"], 0
    yield LAST_READ_CASE[0], LAST_READ_CASE[1], 0
    yield "failmap", [f"+failmap={os.path.join(ROOT, FAILMAP)}"], len(failmap)
    for address, kind in failmap:
        path = os.path.join(folder, f"failmap_{address}.txt")
        with open(path, "w") as handle:
            handle.write(f"{address} {kind}\n")
        yield f"failmap_{address}_{kind}", [f"+failmap={path}"], 1


def measure(folder):
    for source in SOURCES:
        shutil.copy(os.path.join(ROOT, source), folder)
    try:
        with open(os.path.join(ROOT, FAILMAP)) as handle:
            failmap = read_failmap(handle.read())
    except OSError as error:
        raise BenchError(f"{FAILMAP}: {error.strerror}") from error

    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", "march_bist_tb.vvp"]
                              + [os.path.basename(source) for source in SOURCES],
                              cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")

    results = []
    for mode, test in MODES.items():
        for name, arguments, macro_faults in cases(folder, failmap):
            faulty = name != "clean"
            output = simulate(folder, [f"+case={name}", f"+mode={mode}"] + arguments)
            log = f"{test}_{name}.log"
            with open(os.path.join(folder, log), "w") as handle:
                handle.write(output)
            errors, missed, seen = parse_case(output, name, mode, faulty, macro_faults)
            results.append((mode, name, errors, missed, seen))
            if not faulty:
                verdict = "fault-free, passed" if not errors else "fault-free, failed"
            elif not missed:
                verdict = "caught"
            elif (mode, name) in EXPECTED_MISSES:
                verdict = "missed, as listed"
            else:
                verdict = "MISSED"
            print(f"bist: {test} {name}: {verdict}", file=sys.stderr)
            if errors:
                print(f"bist: {test} {name}: {errors} failed checks, see {log}", file=sys.stderr)

    figures = tally(results)
    unknown, high = parse_reset(simulate(folder, ["+case=reset", "+mode=0", "+reset_test"]))
    if high:
        print(f"bist: reset: {high} output bits at 1 before start", file=sys.stderr)
    figures["failures"] += high
    figures["unknown_outputs"] = unknown
    return figures


def main():
    folder = os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build")), "bist_run")
    if os.path.exists(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    try:
        figures = measure(folder)
    except (BenchError, OSError) as error:
        print(f"bist: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
