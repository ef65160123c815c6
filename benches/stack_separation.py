import argparse
import re
import sys
from itertools import combinations
from pathlib import Path

import klayout.db as db

# LAYERS (layer, datatype) of the kit's layer table
ACTIVE = (1, 0)
GATE_POLY = (5, 0)
CONTACT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL1_TEXT = [(8, 25), (8, 2)]
METAL2_TEXT = [(10, 25), (10, 2)]
METAL3_TEXT = [(30, 25), (30, 2)]


def load(path, cell_name):
    if not Path(path).is_file():
        sys.exit(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"can't read {path}: {error}")
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            sys.exit(f"no cell {cell_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            sys.exit(f"{path} has {len(tops)} top cells, name one")
        top = tops[0]
    top.flatten(True)
    return layout, top


def extract(layout, top):
    """Gate shapes of each MOS device by (type, gate net, source and drain nets), and net names."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(layer, name):
        return l2n.make_polygon_layer(layout.layer(*layer), name)

    def derived(region, name):
        l2n.register(region, name)
        return region

    active = polygons(ACTIVE, "active")
    poly = polygons(GATE_POLY, "poly")
    psd = polygons(PSD, "psd")
    nwell = polygons(NWELL, "nwell")
    contact = polygons(CONTACT, "contact")
    metal1 = polygons(METAL1, "metal1")
    via1 = polygons(VIA1, "via1")
    metal2 = polygons(METAL2, "metal2")
    via2 = polygons(VIA2, "via2")
    metal3 = polygons(METAL3, "metal3")

    # n+ is wherever pSD is not, as in the kit's own LVS deck
    gate = active & poly
    n_gate = derived(gate - psd - nwell, "n_gate")
    p_gate = derived(gate & psd & nwell, "p_gate")
    n_diffusion = derived(active - psd - nwell - poly, "n_diffusion")
    p_diffusion = derived((active & psd & nwell) - poly, "p_diffusion")

    # DEVICES
    for kind, diffusion, channel in (("NMOS", n_diffusion, n_gate), ("PMOS", p_diffusion, p_gate)):
        extractor = db.DeviceExtractorMOS3Transistor(kind)
        l2n.extract_devices(extractor, {"SD": diffusion, "G": channel, "P": poly})
        errors = [error.message for error in extractor.each_error()]
        if errors:
            sys.exit(f"{kind} extraction failed: " + "; ".join(errors))

    # CONNECTIVITY
    for layer in (poly, n_diffusion, p_diffusion, contact, metal1, via1, metal2, via2, metal3):
        l2n.connect(layer)
    for lower, upper in ((poly, contact), (n_diffusion, contact), (p_diffusion, contact),
                         (contact, metal1), (metal1, via1), (via1, metal2), (metal2, via2), (via2, metal3)):
        l2n.connect(lower, upper)
    for metal, texts in ((metal1, METAL1_TEXT), (metal2, METAL2_TEXT), (metal3, METAL3_TEXT)):
        for layer in texts:
            l2n.connect(metal, l2n.make_text_layer(layout.layer(*layer), "text_%d_%d" % layer))
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    gates = {}
    for net in circuit.each_net():
        for terminal in net.each_terminal():
            if terminal.terminal_def().name == "G":
                shapes = db.Region()
                for region in l2n.shapes_of_terminal(terminal).values():
                    shapes += region
                gates[terminal.device().id()] = shapes

    # Parallel fingers have the same type, gate and ends, so they are one device.
    devices = {}
    names = {}
    for device in circuit.each_device():
        nets = {}
        for terminal in device.device_class().terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            nets[terminal.name] = net.cluster_id
            names[net.cluster_id] = re.sub(r"\W", "_", net.name) or f"net{net.cluster_id}"
        key = (device.device_class().name, nets["G"], frozenset((nets["S"], nets["D"])))
        devices.setdefault(key, db.Region()).insert(gates[device.id()])
    return devices, names


def distance(first, second):
    """Least distance between the edges of two sets of polygons (0 where they share one), in database units."""
    return min(min(a.euclidian_distance(b.p1), a.euclidian_distance(b.p2),
                   b.euclidian_distance(a.p1), b.euclidian_distance(a.p2))
               for a in first.edges() for b in second.edges())


def netlist_stacks(path, cell_name):
    """Stacks of a SPICE subcircuit as (type, gate net, shared nets), parallel fingers merged."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        sys.exit(f"can't read netlist {path}: {error.strerror}")
    lines = text.replace("\n+", " ").splitlines()
    body = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell_name.lower():
            body = []
        elif body is not None and words[0].lower() == ".ends":
            break
        elif body is not None:
            body.append(words)
    if body is None:
        sys.exit(f"no subcircuit {cell_name} in netlist {path}")
    devices = set()
    for words in body:
        if len(words) < 6 or not words[0].lower().startswith("x"):
            continue
        model = words[5].lower()
        kind = "NMOS" if "nmos" in model else "PMOS" if "pmos" in model else None
        if kind:
            drain, gate, source = (word.lower() for word in words[1:4])
            devices.add((kind, gate, frozenset((drain, source))))
    stacks = set()
    for first, second in combinations(sorted(devices, key=repr), 2):
        shared = first[2] & second[2]
        if first[:2] == second[:2] and shared:
            stacks.add((first[0], first[1], shared))
    return stacks


def main():
    parser = argparse.ArgumentParser(description="Least distance between the two devices of each MOS stack.")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?", help="top cell (default: the only one)")
    parser.add_argument("--netlist", help="SPICE netlist of the cell, whose stacks the GDS must show")
    arguments = parser.parse_args()

    layout, top = load(arguments.gds, arguments.cell)
    devices, names = extract(layout, top)
    if not devices:
        sys.exit(f"no MOS devices in {top.name}")
    active = db.Region(top.begin_shapes_rec(layout.layer(*ACTIVE))).merged()

    # STACKS
    by_gate = {}
    for kind, gate, ends in devices:
        by_gate.setdefault((kind, gate), []).append((kind, gate, ends))
    figures = {}
    found = set()
    for (kind, gate), keys in by_gate.items():
        for first, second in combinations(keys, 2):
            shared = first[2] & second[2]
            if not shared:
                continue
            found.add((kind, names[gate].lower(), frozenset(names[net].lower() for net in shared)))
            name = "_".join(names[net] for net in [gate, *sorted(shared)])
            label = name
            count = 1
            while label in figures:
                count += 1
                label = f"{name}_{count}"
            apart = distance(active.interacting(devices[first]), active.interacting(devices[second]))
            figures[label] = apart * layout.dbu
    if not figures:
        sys.exit(f"no stack in {top.name}: no two devices of one type share a gate and a source or drain")

    # The stacks measured here must be those of the netlist that the other benches simulate.
    if arguments.netlist:
        expected = netlist_stacks(arguments.netlist, top.name)
        if found != expected:
            def show(stacks):
                return ", ".join(sorted(f"{k} {g}/{'+'.join(sorted(n))}" for k, g, n in stacks)) or "none"
            sys.exit(f"stacks differ from the netlist: GDS {show(found)}; netlist {show(expected)}")

    for label in sorted(figures):
        print(f"{label}_um = {figures[label]:.3f}")
    print(f"stacks = {len(figures)}")
    print(f"separation_um = {min(figures.values()):.3f}")


if __name__ == "__main__":
    main()
