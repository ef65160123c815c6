"""sram256 model: read access, failure probability against supply and upset against charge.

Each figure comes from an equation whose parameters are measured by short block simulations at
the corner being judged (model.bench runs them through signoff's header and netlist).
"""
