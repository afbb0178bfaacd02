"""Onrung spiral inductor: parameters, geometry, layout (GDS/CDL), sign-off, model and views.

H1 (layout) owns params.py, geometry.py, layout.py, signoff.py; H2 owns model.py, numeric.py,
views.py.  Import the heavy parts from their modules; this package re-exports the basics.
"""
from onrung.cells.spiral.params import SpiralParams, SpiralRuleError, min_d  # noqa: F401
from onrung.cells.spiral.geometry import Geometry, Segment, spiral  # noqa: F401
from onrung.cells.spiral.layout import cdl, write_cdl, write_gds  # noqa: F401

__all__ = ["SpiralParams", "SpiralRuleError", "min_d", "Geometry", "Segment", "spiral",
           "write_gds", "cdl", "write_cdl"]
