"""Read access from the clock edge to DOUT, from equations whose parameters block decks measure.

Every deck holds one block with its load. Both the array's wordline and the replica start at WLEN:

    t_clk→WL  = t_clk→WLEN (ctrl) + t_WLEN→GWL (rowdec) + t_GWL→LWL (wl_gate)
    t_WLEN→SAE = t_WLEN→RWL + t_RBL + t_trip→SAE (replica), t_RBL = ∫ C_RBL dV / I_RBL(V) from the
                 detector's trip point up to vdd
    t_WL→SAE  = t_WLEN→SAE - t_WLEN→GWL - t_GWL→LWL
    t_access  = t_clk→WL + t_WL→SAE + t_SAE→DOUT (sense_amp)
"""
import math
import os
import re

from model import spice

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
MACRO_TOP = os.path.join(os.path.dirname(DECKS), os.pardir, "cells", "sram256.spice")

REPLICA_CELLS = 2
OTHER_ROWS = 15       # rows whose local gate of the open group hangs on GSB with GWL low
CLOCK_EDGE_S = 1e-9   # clock pin's rise in the control deck
INPUT_EDGE_S = 1e-9   # driven input's step in the other decks
WORDLINE_S = 0.5e-9   # wordline's rise in the sense deck
LOAD_RUN_OHMS = 10.0
SWEEP_REACH_V = 2e-3  # the sweep's top point sits below vdd by the forcing resistor's drop  # a stiff source for the runs that measure a block's input charge

# Wire of the drawn array, as extracted
GWL_WIRE_F = 22e-15
GWLB_WIRE_F = 28e-15
GSB_WIRE_F = 14.4e-15
LWL_WIRE_F = 9.4e-15

COLUMN_FIGURES = ("c_col0", "c_col1", "c_bl", "c_dl", "c_rbl", "i_read0", "i_read1", "v_trip_point")
CTRL_FIGURES = ("t_clk_wlen", "t_wlen_edge", "t_sae_wlen", "c_sae_ctrl")
ROWDEC_FIGURES = ("t_wlen_gwl", "t_wlen_gwlb", "t_gwl_edge", "t_gwlb_edge", "c_wlen_rowdec")
COLMUX_FIGURES = ("t_wlen_gsb", "t_gsb_edge", "c_wlen_colmux")
GATE_FIGURES = ("t_gwl_lwl", "t_wlen_lwl", "t_lwl_edge", "c_gwl_gates", "c_gwlb_gates", "c_gsb_open",
                "c_gsb_held")
REPLICA_FIGURES = ("rbl_points", "t_wlen_rwl", "t_rwl_edge", "t_rwl_trip", "t_rwl_sae", "t_wlen_sae",
                   "t_sae_edge", "c_wlen_replica", "t_trip_sae")
SENSE_FIGURES = ("c_sa", "split0", "split1", "t_sae_dout0", "t_sae_dout1", "c_sae_sa")


# EQUATIONS

def clock_to_wordline(t_clk_wlen, t_wlen_gwl, t_gwl_lwl):
    return t_clk_wlen + t_wlen_gwl + t_gwl_lwl


def wlen_to_sae(t_wlen_rwl, t_rbl, t_trip_sae):
    return t_wlen_rwl + t_rbl + t_trip_sae


def wordline_to_sae(t_wlen_sae, t_wlen_gwl, t_gwl_lwl):
    """The replica's time from WLEN less the array wordline's, both started at WLEN."""
    return t_wlen_sae - t_wlen_gwl - t_gwl_lwl


def access_time(t_clk_wl, t_wl_sae, t_sae_dout):
    return t_clk_wl + t_wl_sae + t_sae_dout


def split(i_cell, t_wl_sae, c_column):
    """Data-line split at SAE: the read current integrated from the wordline's rise."""
    return i_cell * t_wl_sae / c_column


def replica_delay(c_rbl, v_trip, i_cell, cells=REPLICA_CELLS):
    """The replica bitline's fall by v_trip at a constant current of every cell."""
    return c_rbl * v_trip / (cells * i_cell)


def interpolate(curve, v):
    """Current at v on a curve of (volts, amperes) sorted by voltage, extended by its end segments
    for up to SWEEP_REACH_V beyond them."""
    if len(curve) < 2:
        raise spice.SimulationError("the replica's current sweep has fewer than 2 points")
    if curve[0][0] - SWEEP_REACH_V <= v <= curve[-1][0] + SWEEP_REACH_V:
        segments = list(zip(curve, curve[1:]))
        for (v0, i0), (v1, i1) in segments:
            if v <= v1 or (v1, i1) == curve[-1]:
                return i0 + (i1 - i0) * (v - v0) / (v1 - v0)
    raise spice.SimulationError(f"the replica's current sweep does not reach {v:g} V")


def bitline_fall(c_rbl, curve, v_from, v_to):
    """t = ∫ C_RBL dV / I(V) from v_to up to v_from, trapezoids on the swept curve."""
    points = [(v_to, interpolate(curve, v_to))]
    points += [point for point in curve if v_to < point[0] < v_from]
    points.append((v_from, interpolate(curve, v_from)))
    total = 0.0
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        if i0 <= 0 or i1 <= 0:
            raise spice.SimulationError(f"the replica's current is not positive between {v0:g} and {v1:g} V")
        total += c_rbl * (v1 - v0) * (1 / i0 + 1 / i1) / 2
    return total


def source_resistance(t_edge, c_load):
    """The resistance that gives a step the driver's 10 to 90% edge on its lumped load."""
    return t_edge / (math.log(9) * c_load)


def step_time(t_half, resistance, c_load):
    """When a step through resistance must start for its load to reach 50% at t_half."""
    return t_half - math.log(2) * resistance * c_load


def slower(reads):
    """The data value whose read is slower, and its access time, from {data: seconds}."""
    data = max(reads, key=lambda key: reads[key])
    return data, reads[data]


def weaker_read(column):
    """The stored value whose read current is less, and that current."""
    data = min((0, 1), key=lambda value: column[f"i_read{value}"])
    return data, column[f"i_read{data}"]


# INPUTS

def top_wire(nets, path=MACRO_TOP):
    """The estimated wire that the macro top places on each of nets, in farads, by net."""
    scale = {"": 1.0, "p": 1e-12, "f": 1e-15}
    wanted = {net.upper() for net in nets}
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*C\w*\s+(\w+)\s+VSS\s+([0-9.]+(?:e[-+]?\d+)?)([pf]?)\s*(\$.*)?$", line,
                             re.IGNORECASE)
            if match and match.group(1).upper() in wanted:
                values[match.group(1).upper()] = float(match.group(2)) * scale[match.group(3).lower()]
    missing = sorted(wanted - set(values))
    if missing:
        raise spice.SimulationError(f"{path}: no wire on {', '.join(missing)}")
    return values


def data_line_wire(path=MACRO_TOP):
    """The data-line wire that the macro top places on DL and on DLB, in farads."""
    try:
        values = top_wire(("DL", "DLB"), path)
    except spice.SimulationError as error:
        raise spice.SimulationError(f"{path}: no data-line wire on both DL and DLB") from error
    return values["DL"], values["DLB"]


def deck(name, **params):
    """A deck template from model/decks with its parameters set ahead of it."""
    with open(os.path.join(DECKS, f"{name}.sp")) as handle:
        template = handle.read()
    lines = [f".param {key}={value:.6g}" for key, value in params.items()]
    return "\n".join(lines) + "\n\n" + template


def positive(figures, names, block):
    for name in names:
        if not figures[name] > 0:
            raise spice.SimulationError(f"{block} gave {name} = {figures[name]:g}, expected above 0")


def replica_curve(figures):
    """The replica bitline's current against its voltage, (volts, amperes) sorted by voltage."""
    count = figures["rbl_points"]
    if count < 2 or count != int(count):
        raise spice.SimulationError(f"the replica's sweep gave {count:g} points")
    curve = []
    for index in range(int(count)):
        try:
            curve.append((figures[f"v_rbl_{index}"], figures[f"i_rbl_{index}"]))
        except KeyError as error:
            raise spice.SimulationError(f"the replica's sweep printed no {error.args[0]}") from error
    return sorted(curve)


# FIGURES

def terms(blocks, vdd):
    """The model's figures from the blocks' figures (seconds, farads, amperes, volts)."""
    column, ctrl, rowdec, gate, replica, sense = (blocks[name] for name in
                                                  ("column", "ctrl", "rowdec", "gate", "replica", "sense"))
    positive(column, ("c_col0", "c_col1", "c_bl", "c_dl", "c_rbl", "i_read0", "i_read1"), "the column")
    positive(ctrl, ("t_clk_wlen", "t_wlen_edge"), "ctrl")
    positive(rowdec, ("t_wlen_gwl", "t_gwl_edge"), "rowdec")
    positive(gate, ("t_gwl_lwl", "t_lwl_edge"), "the local gate")
    positive(replica, ("t_wlen_rwl", "t_rwl_trip", "t_rwl_sae", "t_trip_sae"), "the replica")
    positive(sense, ("c_sa", "t_sae_dout0", "t_sae_dout1"), "the sense amplifier")
    v_trip_point = column["v_trip_point"]
    if not 0 < v_trip_point < vdd:
        raise spice.SimulationError(f"the detector trips at {v_trip_point:g} V, outside the supply")

    curve = replica_curve(replica)
    t_rbl = bitline_fall(column["c_rbl"], curve, vdd, v_trip_point)
    t_clk_wl = clock_to_wordline(ctrl["t_clk_wlen"], rowdec["t_wlen_gwl"], gate["t_gwl_lwl"])
    t_wlen_sae = wlen_to_sae(replica["t_wlen_rwl"], t_rbl, replica["t_trip_sae"])
    t_wl_sae = wordline_to_sae(t_wlen_sae, rowdec["t_wlen_gwl"], gate["t_gwl_lwl"])
    if not t_wl_sae > 0:
        raise spice.SimulationError(f"SAE rises {-t_wl_sae:g} s before the wordline")

    reads = {data: access_time(t_clk_wl, t_wl_sae, sense[f"t_sae_dout{data}"]) for data in (0, 1)}
    data, t_access = slower(reads)
    weaker, i_cell = weaker_read(column)
    i_replica = interpolate(curve, vdd) / REPLICA_CELLS
    t_rbl_constant = replica_delay(column["c_rbl"], vdd - v_trip_point, i_replica)
    t_rwl_sae_eq = t_rbl + replica["t_trip_sae"]
    splits = {value: split(column[f"i_read{value}"], t_wl_sae, column[f"c_col{value}"]) for value in (0, 1)}

    return {
        "t_access_ns": t_access * 1e9,
        "t_access_read0_ns": reads[0] * 1e9,
        "t_access_read1_ns": reads[1] * 1e9,
        "slower_read": data,
        "t_clk_wl_ns": t_clk_wl * 1e9,
        "t_clk_wlen_ns": ctrl["t_clk_wlen"] * 1e9,
        "t_wlen_gwl_ns": rowdec["t_wlen_gwl"] * 1e9,
        "t_gwl_lwl_ns": gate["t_gwl_lwl"] * 1e9,
        "t_wlen_sae_ns": t_wlen_sae * 1e9,
        "t_wlen_rwl_ns": replica["t_wlen_rwl"] * 1e9,
        "t_rbl_eq_ns": t_rbl * 1e9,
        "t_rbl_constant_ns": t_rbl_constant * 1e9,
        "t_trip_sae_ns": replica["t_trip_sae"] * 1e9,
        "t_wl_sae_ns": t_wl_sae * 1e9,
        "t_sae_dout_ns": sense[f"t_sae_dout{data}"] * 1e9,
        "t_rwl_sae_eq_ns": t_rwl_sae_eq * 1e9,
        "t_rwl_sae_ns": replica["t_rwl_sae"] * 1e9,
        "t_rwl_sae_eq_ratio": t_rwl_sae_eq / replica["t_rwl_sae"],
        "t_rbl_trip_ns": replica["t_rwl_trip"] * 1e9,
        "t_rbl_trip_eq_ratio": t_rbl / replica["t_rwl_trip"],
        "t_wlen_sae_replica_ns": replica["t_wlen_sae"] * 1e9,
        "i_cell_ua": i_cell * 1e6,
        "weaker_read": weaker,
        "i_replica_cell_ua": i_replica * 1e6,
        "i_replica_trip_ua": interpolate(curve, v_trip_point) / REPLICA_CELLS * 1e6,
        "replica_current_ratio": i_replica / i_cell,
        "c_rbl_ff": column["c_rbl"] * 1e15,
        "c_bl_ff": column["c_bl"] * 1e15,
        "c_dl_ff": column["c_dl"] * 1e15,
        "v_trip_detector_mv": (vdd - v_trip_point) * 1e3,
        "split_mv": min(splits.values()) * 1e3,
        "split_sense_mv": min(sense["split0"], sense["split1"]) * 1e3,
    }


def sense_deck(column, t_wl_sae, t_wl_open, t_wl_edge, t_sae_edge):
    return deck("access_sense", t_wl=WORDLINE_S, c_col0=column["c_col0"], c_col1=column["c_col1"],
                i_read0=column["i_read0"], i_read1=column["i_read1"], t_wl_sae=t_wl_sae,
                t_wl_open=t_wl_open, t_wl_edge=t_wl_edge, t_sae_edge=t_sae_edge)


def figures(where):
    vdd = where["vdd"]
    wire, wire_b = data_line_wire()
    column = spice.run("access_column",
                       deck("access_column", c_dl_wire=wire, c_dlb_wire=wire_b, probe=0, mux=1, row=0, data=0),
                       COLUMN_FIGURES, where)
    trip = column["v_trip_point"]
    stiff = LOAD_RUN_OHMS

    # LOADS
    # Each block's input charge, from a stiff step; only the charges of these runs are used.
    gate_load = spice.run("access_wl_gate_load",
                          deck("access_wl_gate", t_ref=INPUT_EDGE_S, t_gwl=INPUT_EDGE_S, t_gwlb=INPUT_EDGE_S - 0.1e-9,
                               t_gsb=INPUT_EDGE_S - 0.1e-9, r_gwl=stiff, r_gwlb=stiff, r_gsb=stiff,
                               c_lwl_wire=LWL_WIRE_F, c_gwl_wire=0, c_gwlb_wire=0, c_gsb_wire=0),
                          GATE_FIGURES, where)
    c_gwl = GWL_WIRE_F + gate_load["c_gwl_gates"]
    c_gwlb = GWLB_WIRE_F + gate_load["c_gwlb_gates"]
    c_gsb = GSB_WIRE_F + gate_load["c_gsb_open"] + OTHER_ROWS * gate_load["c_gsb_held"]
    rowdec_load = spice.run("access_rowdec_load",
                            deck("access_rowdec", t_wlen=INPUT_EDGE_S, r_wlen=stiff, c_gwl=c_gwl, c_gwlb=c_gwlb),
                            ROWDEC_FIGURES, where)
    colmux_load = spice.run("access_colmux_load",
                            deck("access_colmux", t_wlen=INPUT_EDGE_S, r_wlen=stiff, c_gsb=c_gsb),
                            COLMUX_FIGURES, where)
    replica_load = spice.run("access_replica_load",
                             deck("access_replica", t_wlen=INPUT_EDGE_S, r_wlen=stiff, c_sae=10e-15,
                                  v_trip_point=trip, rbl_slope=1e9, force=0, wlen_dc=0, wlen_on=1),
                             REPLICA_FIGURES, where)
    sense_load = spice.run("access_sense_load", sense_deck(column, 0.4e-9, 1e-9, 50e-12, 50e-12),
                           SENSE_FIGURES, where)

    # WORDLINE PATH
    wires = top_wire(("WLEN", "SAE"))
    c_wlen = (rowdec_load["c_wlen_rowdec"] + colmux_load["c_wlen_colmux"] + replica_load["c_wlen_replica"]
              + wires["WLEN"])
    ctrl = spice.run("access_ctrl", deck("access_ctrl", t_edge=CLOCK_EDGE_S, c_wlen=c_wlen), CTRL_FIGURES, where)
    r_wlen = source_resistance(ctrl["t_wlen_edge"], c_wlen)
    rowdec = spice.run("access_rowdec",
                       deck("access_rowdec", t_wlen=INPUT_EDGE_S, r_wlen=r_wlen, c_gwl=c_gwl, c_gwlb=c_gwlb),
                       ROWDEC_FIGURES, where)
    colmux = spice.run("access_colmux", deck("access_colmux", t_wlen=INPUT_EDGE_S, r_wlen=r_wlen, c_gsb=c_gsb),
                       COLMUX_FIGURES, where)
    r_gwl = source_resistance(rowdec["t_gwl_edge"], c_gwl)
    r_gwlb = source_resistance(rowdec["t_gwlb_edge"], c_gwlb)
    r_gsb = source_resistance(colmux["t_gsb_edge"], c_gsb)
    t_ref = INPUT_EDGE_S
    gate = spice.run("access_wl_gate",
                     deck("access_wl_gate", t_ref=t_ref,
                          t_gwl=step_time(t_ref + rowdec["t_wlen_gwl"], r_gwl, c_gwl),
                          t_gwlb=step_time(t_ref + rowdec["t_wlen_gwlb"], r_gwlb, c_gwlb),
                          t_gsb=step_time(t_ref + colmux["t_wlen_gsb"], r_gsb, c_gsb),
                          r_gwl=r_gwl, r_gwlb=r_gwlb, r_gsb=r_gsb, c_lwl_wire=LWL_WIRE_F, c_gwl_wire=GWL_WIRE_F,
                          c_gwlb_wire=GWLB_WIRE_F, c_gsb_wire=GSB_WIRE_F),
                     GATE_FIGURES, where)

    # REPLICA
    # The detector's ramp falls at the slope that the equation gives at the trip point.
    curve = replica_curve(replica_load)
    slope = interpolate(curve, trip) / column["c_rbl"]
    c_sae = sense_load["c_sae_sa"] + ctrl["c_sae_ctrl"] + wires["SAE"]
    replica = spice.run("access_replica",
                        deck("access_replica", t_wlen=INPUT_EDGE_S, r_wlen=r_wlen, c_sae=c_sae, v_trip_point=trip,
                             rbl_slope=slope, force=0, wlen_dc=0, wlen_on=1),
                        REPLICA_FIGURES, where)

    # SENSE AMPLIFIER
    blocks = {"column": column, "ctrl": ctrl, "rowdec": rowdec, "gate": gate, "replica": replica,
              "sense": sense_load}
    first = terms(blocks, vdd)
    t_wl_sae = first["t_wl_sae_ns"] * 1e-9
    t_wl_open = t_wl_sae + ctrl["t_sae_wlen"] + rowdec["t_wlen_gwl"] + gate["t_gwl_lwl"]
    blocks["sense"] = spice.run("access_sense",
                                sense_deck(column, t_wl_sae, t_wl_open, gate["t_lwl_edge"], replica["t_sae_edge"]),
                                SENSE_FIGURES, where)

    found = terms(blocks, vdd)
    found.update({
        "c_wlen_ff": c_wlen * 1e15,
        "c_gwl_ff": c_gwl * 1e15,
        "c_gsb_ff": c_gsb * 1e15,
        "c_sae_ff": c_sae * 1e15,
        "t_wlen_gsb_ns": colmux["t_wlen_gsb"] * 1e9,
        "t_wlen_lwl_ns": gate["t_wlen_lwl"] * 1e9,
        "t_sae_wlen_ns": ctrl["t_sae_wlen"] * 1e9,
    })
    if not all(math.isfinite(value) for value in found.values()):
        raise spice.SimulationError("the access model gave a figure that is not finite")
    return found
