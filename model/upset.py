"""Placeholder until this part of the model is built: it fails, so no figure of it can pass."""
from model.spice import SimulationError


def figures(where):
    raise SimulationError("the upset part of the model is not built yet")
