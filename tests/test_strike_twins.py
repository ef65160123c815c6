import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SIZE_KEYS = ("w", "l", "ng")


def devices(text, prefix):
    """Model and w, l, ng of every MOS instance whose name starts with prefix, keyed by the rest."""
    found = {}
    for line in text.splitlines():
        parts = line.split("$")[0].split()
        if len(parts) < 6 or not parts[0].upper().startswith(prefix):
            continue
        model = parts[5]
        if not model.startswith("sg13_lv_"):
            continue
        sizes = dict(re.findall(r"(\w+)=(\S+)", " ".join(parts[6:])))
        found[parts[0].upper()[len(prefix):]] = (model,) + tuple(sizes.get(key, "1") for key in SIZE_KEYS)
    return found


def twin_differences(cell_text, bench_text):
    cell = devices(cell_text, "X")
    twins = devices(bench_text, "XS")
    differences = [name for name in cell if twins.get(name) != cell[name]]
    differences += [name for name in twins if name not in cell]
    return sorted(differences)


def placed_twin_differences(cell_text, bench_text):
    """Twins named XS<device>_<place>, several to a device: those whose device is missing or differs."""
    cell = devices(cell_text, "X")
    twins = devices(bench_text, "XS")
    return sorted(name for name, size in twins.items() if cell.get(name.split("_")[0]) != size)


def read(path):
    with open(os.path.join(ROOT, path)) as handle:
        return handle.read()


def test_every_twin_has_the_size_of_its_device():
    cell = read("cells/bitcell.spice")
    assert len(devices(cell, "X")) == 10
    assert twin_differences(cell, read("benches/strike.sp")) == []


def test_every_access_strike_twin_has_the_size_of_its_device():
    cell = read("cells/bitcell.spice")
    gate = read("cells/wl_gate.spice")
    assert len(devices(gate, "X")) == 3
    bench = read("benches/access_strike.sp")
    twins = devices(bench, "XS")
    assert sorted(twins) == sorted(
        ["A_FLIP", "A_R0C4", "MP_L15G0"]
        + [f"{device}_R15C{column}" for device in ("A", "AB") for column in (0, 1)]
        + [f"{device}_R0C{column}" for device in ("A", "AB", "P1", "P2", "P1B", "P2B") for column in (0, 1)])
    assert placed_twin_differences(cell + gate, bench) == []


CELL = """
XN1  xn  qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2 as=0.2p $ stack
XA   BL  WL q   VSS sg13_lv_nmos w=0.2u l=0.13u
"""


@pytest.mark.parametrize("bench, wrong", [
    ("XSN1 a g b 0 sg13_lv_nmos w=0.6u l=0.13u ng=2\nXSA a g b 0 sg13_lv_nmos w=0.15u l=0.13u", ["A"]),
    ("XSN1 a g b 0 sg13_lv_nmos w=0.6u l=0.13u\nXSA a g b 0 sg13_lv_nmos w=0.2u l=0.13u", ["N1"]),
    ("XSN1 a g b 0 sg13_lv_nmos w=0.6u l=0.26u ng=2\nXSA a g b 0 sg13_lv_nmos w=0.2u l=0.13u", ["N1"]),
    ("XSN1 a g b 0 sg13_lv_pmos w=0.6u l=0.13u ng=2\nXSA a g b 0 sg13_lv_nmos w=0.2u l=0.13u", ["N1"]),
    ("XSN1 a g b 0 sg13_lv_nmos w=0.6u l=0.13u ng=2", ["A"]),
])
def test_a_twin_off_its_device_is_found(bench, wrong):
    assert twin_differences(CELL, bench) == wrong


def test_matching_twins_pass():
    bench = "XSN1 a g b 0 sg13_lv_nmos w=0.6u l=0.13u ng=2 as=1e-16\nXSA a g b 0 sg13_lv_nmos w=0.2u l=0.13u"
    assert twin_differences(CELL, bench) == []


@pytest.mark.parametrize("bench, wrong", [
    ("XSA_C0 a g b 0 sg13_lv_nmos w=0.2u l=0.13u\nXSA_C1 a g b 0 sg13_lv_nmos w=0.15u l=0.13u", ["A_C1"]),
    ("XSA_C0 a g b 0 sg13_lv_nmos w=0.2u l=0.26u\nXSA_C1 a g b 0 sg13_lv_nmos w=0.2u l=0.13u", ["A_C0"]),
    ("XSA_C0 a g b 0 sg13_lv_pmos w=0.2u l=0.13u", ["A_C0"]),
    ("XSN1_C0 a g b 0 sg13_lv_nmos w=0.6u l=0.13u", ["N1_C0"]),
    ("XSAB_C0 a g b 0 sg13_lv_nmos w=0.2u l=0.13u", ["AB_C0"]),
])
def test_a_placed_twin_off_its_device_is_found(bench, wrong):
    assert placed_twin_differences(CELL, bench) == wrong


def test_matching_placed_twins_pass():
    bench = ("XSA_C0 a g b 0 sg13_lv_nmos w=0.2u l=0.13u as=1e-16\n"
             "XSA_FLIP a g b 0 sg13_lv_nmos w=0.2u l=0.13u\n"
             "XSN1_C1 a g b 0 sg13_lv_nmos w=0.6u l=0.13u ng=2")
    assert placed_twin_differences(CELL, bench) == []
