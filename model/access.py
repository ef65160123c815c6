"""Read access from the clock edge to DOUT, summed from three terms that block simulations give."""
import math
import os
import re

from model import spice

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
MACRO_TOP = os.path.join(os.path.dirname(DECKS), os.pardir, "cells", "sram256.spice")

REPLICA_CELLS = 4
CLOCK_EDGE_S = 1e-9   # clock pin's rise in the path deck
WORDLINE_S = 0.5e-9   # wordline's rise in the sense deck

PATH_FIGURES = ("t_clk_wl", "t_wl_sae", "t_wl_open", "t_wl_edge", "t_sae_edge", "t_rwl_rbl")
COLUMN_FIGURES = ("c_col0", "c_col1", "c_bl", "c_dl", "c_rbl", "i_read0", "i_read1", "v_trip_point")
SENSE_FIGURES = ("c_sa", "split0", "split1", "t_sae_dout0", "t_sae_dout1")


# EQUATIONS

def access_time(t_clk_wl, t_wl_sae, t_sae_dout):
    return t_clk_wl + t_wl_sae + t_sae_dout


def split(i_cell, t_wl_sae, c_column):
    """Data-line split at SAE: the read current integrated from the wordline's rise."""
    return i_cell * t_wl_sae / c_column


def replica_delay(c_rbl, v_trip, i_cell, cells=REPLICA_CELLS):
    """Time for the replica cells to pull the replica bitline down by v_trip."""
    return c_rbl * v_trip / (cells * i_cell)


def slower(reads):
    """The data value whose read is slower, and its access time, from {data: seconds}."""
    data = max(reads, key=lambda key: reads[key])
    return data, reads[data]


# INPUTS

def data_line_wire(path=MACRO_TOP):
    """The data-line wire that the macro top places on DL and on DLB, in farads."""
    scale = {"": 1.0, "p": 1e-12, "f": 1e-15}
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\s*C\w*\s+(DLB?)\s+VSS\s+([0-9.]+(?:e[-+]?\d+)?)([pf]?)\s*(\$.*)?$", line,
                             re.IGNORECASE)
            if match:
                values[match.group(1).upper()] = float(match.group(2)) * scale[match.group(3).lower()]
    if set(values) != {"DL", "DLB"}:
        raise spice.SimulationError(f"{path}: no data-line wire on both DL and DLB")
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


# FIGURES

def terms(path, column, sense, vdd):
    """The model's figures from the three blocks' figures (seconds, farads, amperes, volts)."""
    positive(path, PATH_FIGURES, "the read path")
    positive(column, ("c_col0", "c_col1", "c_bl", "c_dl", "c_rbl", "i_read0", "i_read1"), "the column")
    positive(sense, ("c_sa", "t_sae_dout0", "t_sae_dout1"), "the sense amplifier")
    v_trip = vdd - column["v_trip_point"]
    if not 0 < v_trip < vdd:
        raise spice.SimulationError(f"the detector trips at {column['v_trip_point']:g} V, outside the supply")

    reads = {data: access_time(path["t_clk_wl"], path["t_wl_sae"], sense[f"t_sae_dout{data}"])
             for data in (0, 1)}
    data, t_access = slower(reads)
    i_cell = min(column["i_read0"], column["i_read1"])
    splits = {data: split(column[f"i_read{data}"], path["t_wl_sae"], column[f"c_col{data}"])
              for data in (0, 1)}
    t_replica = replica_delay(column["c_rbl"], v_trip, i_cell)

    return {
        "t_access_ns": t_access * 1e9,
        "t_access_read0_ns": reads[0] * 1e9,
        "t_access_read1_ns": reads[1] * 1e9,
        "slower_read": data,
        "t_clk_wl_ns": path["t_clk_wl"] * 1e9,
        "t_wl_sae_ns": path["t_wl_sae"] * 1e9,
        "t_wl_sae_eq_ns": t_replica * 1e9,
        "t_wl_sae_eq_ratio": t_replica / path["t_wl_sae"],
        "t_rbl_trip_ns": path["t_rwl_rbl"] * 1e9,
        "t_rbl_trip_eq_ratio": t_replica / path["t_rwl_rbl"],
        "t_sae_dout_ns": sense[f"t_sae_dout{data}"] * 1e9,
        "i_cell_ua": i_cell * 1e6,
        "c_rbl_ff": column["c_rbl"] * 1e15,
        "c_bl_ff": column["c_bl"] * 1e15,
        "c_dl_ff": column["c_dl"] * 1e15,
        "v_trip_detector_mv": v_trip * 1e3,
        "split_mv": min(splits.values()) * 1e3,
        "split_sense_mv": min(sense["split0"], sense["split1"]) * 1e3,
    }


def figures(where):
    wire, wire_b = data_line_wire()

    column = spice.run("access_column",
                       deck("access_column", c_dl_wire=wire, c_dlb_wire=wire_b, probe=0, mux=1, row=0, data=0),
                       COLUMN_FIGURES, where)

    path = spice.run("access_path",
                     deck("access_path", t_edge=CLOCK_EDGE_S, c_dl_wire=wire, c_dlb_wire=wire_b,
                          v_trip_point=column["v_trip_point"]),
                     PATH_FIGURES, where)

    sense = spice.run("access_sense",
                      deck("access_sense", t_wl=WORDLINE_S, c_col0=column["c_col0"],
                           c_col1=column["c_col1"], i_read0=column["i_read0"],
                           i_read1=column["i_read1"], t_wl_sae=path["t_wl_sae"],
                           t_wl_open=path["t_wl_open"], t_wl_edge=path["t_wl_edge"],
                           t_sae_edge=path["t_sae_edge"]),
                      SENSE_FIGURES, where)

    found = terms(path, column, sense, where["vdd"])
    if not all(math.isfinite(value) for value in found.values()):
        raise spice.SimulationError("the access model gave a figure that is not finite")
    return found
