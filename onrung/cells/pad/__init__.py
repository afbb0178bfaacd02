"""Onrung pad cells (probe / bond pads): parameters, geometry, layout (GDS/CDL), SPICE view,
capacitance (Magic and formula), pad LVS judgment, sign-off, bench and CLI.

params.py (PadParams, PadRuleError), geometry.py (gsg, dc: pure shapes), layout.py (GDS via the
spiral's KLayout writer, CDL), views.py (SPICE model view), capacitance.py (Magic extraction,
parallel plate + Sakurai-Tamaru), lvs.py (+ connectivity.py, lvsdb_nets.py: the pad LVS
judgment), signoff.py (DRC + LVS of the signed-off set, the no_dfpad fault), bench.py
(measure), limits.py (the pad gates, the proposed spec row), cli.py (cli_main).
docs/pad.md explains the choices and holds the measured figures.
"""
from onrung.cells.pad.params import PadParams, PadRuleError, min_pitch  # noqa: F401
from onrung.cells.pad.geometry import PadCell, dc, gsg  # noqa: F401
from onrung.cells.pad.layout import cdl, write_cdl, write_gds  # noqa: F401
from onrung.cells.pad.views import spice_subckt  # noqa: F401

__all__ = ["PadParams", "PadRuleError", "min_pitch", "PadCell", "gsg", "dc", "cdl",
           "write_cdl", "write_gds", "spice_subckt"]
