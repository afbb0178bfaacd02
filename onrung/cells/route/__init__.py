"""Onrung route: the series model of a straight inductive metal run (partial self inductance,
DC resistance, skin effect) with its ngspice subcircuit, and the magnetic coupling of placed
spirals and routes by the filament method.

params.py (RouteParams, RouteError), series.py (model, spice_subckt, ngspice bench),
magnetic.py (mutual, coupling, min_spacing), checks.py (the independent checks and their
limits), report.py (the tables of docs/route.md).
"""
from onrung.cells.route.params import RouteError, RouteParams  # noqa: F401
from onrung.cells.route.series import RouteModel, model, spice_subckt  # noqa: F401
from onrung.cells.route.magnetic import (coupling, coupling_detail, min_spacing,  # noqa: F401
                                         mutual, placed_bars)

__all__ = ["RouteParams", "RouteError", "RouteModel", "model", "spice_subckt", "mutual",
           "coupling", "coupling_detail", "min_spacing", "placed_bars"]
