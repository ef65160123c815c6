import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "stack_separation.py"

ACTIVE = (1, 0)
GATE_POLY = (5, 0)
CONTACT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)


class Drawing:
    def __init__(self, name="TOP"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def pad(self, text, left, bottom):
        """Contact with a metal1 pad over it, labelled when text is given."""
        self.box(CONTACT, left + 0.05, bottom + 0.07, left + 0.21, bottom + 0.23)
        self.box(METAL1, left, bottom, left + 0.25, bottom + 0.3)
        if text:
            self.label(METAL1_TEXT, text, left + 0.12, bottom + 0.15)

    def save(self, path):
        self.layout.write(str(path))
        return path


def stack(drawing, x, separation, gate, middle, ends=(None, None), kind="n"):
    """Two 0.5 um devices on one vertical gate stripe, their active regions the separation apart.

    Their right-hand diffusions are joined into the middle net, or left apart when middle is None.
    """
    upper = 0.5 + separation
    for bottom in (0, upper):
        drawing.box(ACTIVE, x, bottom, x + 0.9, bottom + 0.5)
    drawing.box(GATE_POLY, x + 0.38, -0.8, x + 0.52, upper + 0.7)
    drawing.box(GATE_POLY, x + 0.3, -0.8, x + 0.6, -0.2)
    drawing.pad(gate, x + 0.32, -0.65)
    drawing.pad(ends[0], x + 0.05, 0.1)
    drawing.pad(ends[1], x + 0.05, upper + 0.1)
    if middle is None:
        drawing.pad(None, x + 0.6, 0.1)
        drawing.pad(None, x + 0.6, upper + 0.1)
    else:
        drawing.pad(middle, x + 0.6, 0.1)
        drawing.pad(None, x + 0.6, upper + 0.1)
        drawing.box(METAL1, x + 0.6, 0.1, x + 0.85, upper + 0.4)
    if kind == "p":
        drawing.box(PSD, x - 0.2, -0.2, x + 1.1, upper + 0.7)
        drawing.box(NWELL, x - 0.4, -0.4, x + 1.3, upper + 0.9)


def run(path, *cell):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *cell], capture_output=True, text=True)


def figures(path, *cell):
    result = run(path, *cell)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def fails(path, reason):
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


# SEPARATION

@pytest.mark.parametrize("order", [(1.2, 1.5), (1.5, 1.2)])
def test_two_stacks_in_either_order(tmp_path, order):
    drawing = Drawing()
    names = {1.2: ("ga", "ma"), 1.5: ("gb", "mb")}
    for position, separation in enumerate(order):
        # the two stacks' actives are 0.8 um apart, nearer than either stack's own pair
        stack(drawing, 1.7 * position, separation, *names[separation])

    # one source net for both, as in the cell's two pull-downs
    for left in (0.05, 1.75):
        drawing.box(VIA1, left + 0.05, 0.17, left + 0.21, 0.33)
    drawing.box(METAL2, 0.05, 0.1, 2.0, 0.4)
    values = figures(drawing.save(tmp_path / "two.gds"))
    assert values == pytest.approx({"ga_ma_um": 1.2, "gb_mb_um": 1.5, "stacks": 2, "separation_um": 1.2}, abs=1e-3)


def merged_stack(tmp_path):
    """One NMOS stack whose two devices share one active region."""
    drawing = Drawing()
    drawing.box(ACTIVE, 0, 0, 1.6, 0.5)
    for left in (0.38, 1.08):
        drawing.box(GATE_POLY, left, -0.8, left + 0.14, 0.7)
    drawing.box(GATE_POLY, 0.3, -0.8, 1.22, -0.2)
    drawing.pad("g", 0.32, -0.65)
    drawing.pad("s", 0.05, 0.1)
    drawing.pad("m", 0.67, 0.1)
    drawing.pad("d", 1.3, 0.1)
    return drawing.save(tmp_path / "merged.gds")


def test_stack_in_one_active_region(tmp_path):
    values = figures(merged_stack(tmp_path))
    assert values == {"g_m_um": 0, "stacks": 1, "separation_um": 0}


def test_folded_fingers_are_one_device(tmp_path):
    drawing = Drawing()
    upper = 1.5
    for bottom in (0, upper):
        drawing.box(ACTIVE, 0, bottom, 1.6, bottom + 0.5)
        drawing.pad(None, 0.05, bottom + 0.1)
        drawing.pad(None, 0.67, bottom + 0.1)
        drawing.pad(None, 1.3, bottom + 0.1)

        # both ends on metal2, over the middle wire
        for left in (0.05, 1.3):
            drawing.box(VIA1, left + 0.05, bottom + 0.07, left + 0.21, bottom + 0.23)
        drawing.box(METAL2, 0.05, bottom + 0.1, 1.55, bottom + 0.4)
    drawing.label(METAL2_TEXT, "vss", 0.8, 0.25)
    drawing.label(METAL2_TEXT, "q", 0.8, upper + 0.25)
    for left in (0.38, 1.08):
        drawing.box(GATE_POLY, left, -0.8, left + 0.14, upper + 0.7)
    drawing.box(GATE_POLY, 0.3, -0.8, 1.22, -0.2)
    drawing.pad("qb", 0.32, -0.65)
    drawing.box(METAL1, 0.67, 0.1, 0.92, upper + 0.4)
    drawing.label(METAL1_TEXT, "xn", 0.8, 1.0)
    values = figures(drawing.save(tmp_path / "folded.gds"))
    assert values == pytest.approx({"qb_xn_um": 1.0, "stacks": 1, "separation_um": 1.0}, abs=1e-3)


def test_nmos_and_pmos_on_one_gate_and_output(tmp_path):
    drawing = Drawing()
    stack(drawing, 0, 1.1, "g", "xn", ends=("q", None))
    stack(drawing, 3, 1.3, None, "xp", ends=(None, "vdd"), kind="p")

    # gates joined on metal3, outputs on metal2
    for x in (0.32, 3.32):
        for layer in (VIA1, VIA2):
            drawing.box(layer, x + 0.05, -0.58, x + 0.21, -0.42)
        drawing.box(METAL2, x, -0.65, x + 0.25, -0.35)
    drawing.box(METAL3, 0.32, -0.65, 3.57, -0.45)
    for left in (0.05, 3.05):
        drawing.box(VIA1, left + 0.05, 0.17, left + 0.21, 0.33)
    drawing.box(METAL2, 0.05, 0.1, 3.3, 0.4)
    values = figures(drawing.save(tmp_path / "cmos.gds"))
    assert values == pytest.approx({"g_xn_um": 1.1, "g_xp_um": 1.3, "stacks": 2, "separation_um": 1.1}, abs=1e-3)


def test_repeated_cell(tmp_path):
    drawing = Drawing("UNIT")
    stack(drawing, 0, 1.3, "g", "m")
    top = drawing.layout.create_cell("TOP")
    for x in (0, 3):
        top.insert(db.DCellInstArray(drawing.cell.cell_index(), db.DTrans(db.DVector(x, 0))))
    drawing.layout.create_cell("SPARE")
    path = drawing.save(tmp_path / "repeated.gds")
    assert figures(path, "TOP") == pytest.approx({"g_m_um": 1.3, "g_m_2_um": 1.3, "stacks": 2, "separation_um": 1.3},
                                                 abs=1e-3)
    fails(path, "2 top cells")


# NOT A STACK

def test_shared_gate_without_shared_diffusion(tmp_path):
    drawing = Drawing()
    stack(drawing, 0, 0.5, "gp", None, ends=("a", "b"))
    stack(drawing, 3, 1.2, "gs", "ms")
    values = figures(drawing.save(tmp_path / "pair_and_stack.gds"))
    assert values == pytest.approx({"gs_ms_um": 1.2, "stacks": 1, "separation_um": 1.2}, abs=1e-3)

    drawing = Drawing()
    stack(drawing, 0, 0.5, "gp", None, ends=("a", "b"))
    fails(drawing.save(tmp_path / "pair.gds"), "no stack")


# UNUSABLE INPUT

def test_missing_file(tmp_path):
    fails(tmp_path / "absent.gds", "no such file")


def test_garbled_file(tmp_path):
    drawing = Drawing()
    stack(drawing, 0, 1.2, "g", "m")
    whole = drawing.save(tmp_path / "whole.gds").read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(whole[:len(whole) // 2])
    fails(garbled, "can't read")
    garbled.write_bytes(b"not a layout\n")
    fails(garbled, "can't read")


def test_no_devices(tmp_path):
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 2, 0.3)
    drawing.box(GATE_POLY, 0, 1, 2, 1.2)
    fails(drawing.save(tmp_path / "wires.gds"), "no MOS devices")


# AGAINST THE NETLIST

def netlist(tmp_path, body):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a\nX9 a g a a sg13_lv_pmos w=1u l=1u\n.ends\n"
                    f".subckt TOP s d g\n{body}\n.ends TOP\n")
    return str(path)


def test_stacks_that_match_the_netlist(tmp_path):
    gds = merged_stack(tmp_path)
    spice = netlist(tmp_path, "X0 m G s 0 sg13_lv_nmos w=0.5u l=0.14u\nX1 d g\n+ m 0 sg13_lv_nmos w=0.5u l=0.14u")
    assert figures(gds, "--netlist", spice)["separation_um"] == 0


@pytest.mark.parametrize("body", [
    "X0 m g s 0 sg13_lv_nmos w=0.5u l=0.14u\nX1 d g x 0 sg13_lv_nmos w=0.5u l=0.14u",
    "X0 m g s 0 sg13_lv_pmos w=0.5u l=0.14u\nX1 d g m 0 sg13_lv_pmos w=0.5u l=0.14u",
    "X0 m g s 0 sg13_lv_nmos w=0.5u l=0.14u\nX1 d h m 0 sg13_lv_nmos w=0.5u l=0.14u",
])
def test_stacks_that_differ_from_the_netlist(tmp_path, body):
    result = run(merged_stack(tmp_path), "--netlist", netlist(tmp_path, body))
    assert result.returncode != 0
    assert "differ from the netlist" in result.stderr


def test_netlist_without_the_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a\n.ends\n")
    result = run(merged_stack(tmp_path), "--netlist", str(path))
    assert result.returncode != 0
    assert "no subcircuit TOP" in result.stderr


def test_missing_netlist(tmp_path):
    result = run(merged_stack(tmp_path), "--netlist", str(tmp_path / "none.spice"))
    assert result.returncode != 0
    assert "can't read netlist" in result.stderr
