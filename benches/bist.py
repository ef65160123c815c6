import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["tb/march_bist_tb.sv", "tb/sram256_behav.sv", "rtl/march_bist.sv"]
FAILMAP = "tests/cases/failmap_low_supply.txt"
OPERATIONS = 2560
RESET_BITS = 12  # done, pass, ra, ca, we, din

# PLANTED MEMORY FAULTS
# The victim sits at row 5, column 10. Each coupling fault and decoder fault
# is planted once with its other cell at a lower address (the neighbour in
# the row) and once at a higher one (the same column a row on).
VICTIM = 90
AGGRESSORS = {"below": 89, "above": 106}
CELL_FAULTS = ["sa0", "sa1", "tf_up", "tf_down"]
COUPLING_FAULTS = ["cfin_up", "cfin_down",
                   "cfid_up_0", "cfid_up_1", "cfid_down_0", "cfid_down_1",
                   "cfst_0_0", "cfst_0_1", "cfst_1_0", "cfst_1_1"]
DECODER_FAULTS = ["af_shared", "af_two_cells"]

CASE_LINE = re.compile(
    r"^BIST CASE (?P<name>\S+) kind=(?P<kind>clean|fault) macro_faults=(?P<macro_faults>\d+) "
    r"ops=(?P<ops>\d+) errors=(?P<errors>\d+) addresses=(?P<addresses>\d+) "
    r"done=(?P<done>[01xz]) pass=(?P<pass>[01xz])$")
RESET_LINE = re.compile(r"^BIST RESET bits=(?P<bits>\d+) unknown=(?P<unknown>\d+)$")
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


def parse_case(text, name, faulty, macro_faults=0):
    """The testbench's result of one run: its own errors, whether it is a miss, and its addresses."""
    lines = text.splitlines()
    if "BIST END" not in lines:
        raise BenchError(f"{name}: the testbench did not finish")
    found = [CASE_LINE.match(line) for line in lines if line.startswith("BIST CASE")]
    if len(found) != 1 or found[0] is None:
        raise BenchError(f"{name}: expected one well-formed BIST CASE line")
    case = found[0]
    if case["name"] != name or case["kind"] != ("fault" if faulty else "clean"):
        raise BenchError(f"{name}: the testbench reports case {case['name']} ({case['kind']})")
    if int(case["macro_faults"]) != macro_faults:
        raise BenchError(f"{name}: the model planted {case['macro_faults']} fault map cells, not {macro_faults}")
    errors = int(case["errors"])
    missed = False
    if not faulty:
        if case["done"] != "1" or case["pass"] != "1" or int(case["ops"]) != OPERATIONS:
            errors += 1
    elif case["done"] != "1":
        errors += 1
    elif case["pass"] != "0":
        missed = True
    if missed != any(line == f"BIST MISS {name}" for line in lines):
        raise BenchError(f"{name}: the testbench's miss line disagrees with its result")
    return errors, missed, int(case["addresses"])


def parse_reset(text):
    """Output bits of the controller that are unknown after reset."""
    lines = text.splitlines()
    if "BIST END" not in lines:
        raise BenchError("reset: the testbench did not finish")
    found = [RESET_LINE.match(line) for line in lines if line.startswith("BIST RESET")]
    if len(found) != 1 or found[0] is None:
        raise BenchError("reset: expected one well-formed BIST RESET line")
    if int(found[0]["bits"]) != RESET_BITS:
        raise BenchError(f"reset: {found[0]['bits']} output bits checked, not {RESET_BITS}")
    return int(found[0]["unknown"])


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
    for fault in CELL_FAULTS + ["af_no_cell"]:
        yield fault, [f"+fault={fault}", f"+victim={VICTIM}"], 0
    for fault in COUPLING_FAULTS + DECODER_FAULTS:
        for place, aggressor in AGGRESSORS.items():
            yield f"{fault}_{place}", [f"+fault={fault}", f"+victim={VICTIM}", f"+aggressor={aggressor}"], 0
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

    failures = 0
    addresses = None
    for name, arguments, macro_faults in cases(folder, failmap):
        faulty = name != "clean"
        output = simulate(folder, [f"+case={name}"] + arguments)
        with open(os.path.join(folder, f"{name}.log"), "w") as handle:
            handle.write(output)
        errors, missed, seen = parse_case(output, name, faulty, macro_faults)
        failures += errors + missed
        if missed:
            print(f"bist: miss: {name}", file=sys.stderr)
        if errors:
            print(f"bist: {name}: {errors} failed checks, see {name}.log", file=sys.stderr)
        if not faulty:
            addresses = seen

    unknown = parse_reset(simulate(folder, ["+case=reset", "+reset_test"]))
    return {"failures": failures, "addresses": addresses, "unknown_outputs": unknown}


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
