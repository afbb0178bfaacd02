"""Onrung spiral inductor: parameters, geometry, layout (GDS/CDL), sign-off, model and views.

Layout side: params.py, geometry.py, layout.py (+ gds_writer.py), signoff.py; model side:
model.py, numeric.py, views.py, report.py.  This package re-exports the basics.
"""
from onrung.cells.spiral.params import SpiralParams, SpiralRuleError, min_d  # noqa: F401
from onrung.cells.spiral.geometry import Geometry, Segment, spiral  # noqa: F401
from onrung.cells.spiral.layout import cdl, write_cdl, write_gds  # noqa: F401

__all__ = ["SpiralParams", "SpiralRuleError", "min_d", "Geometry", "Segment", "spiral",
           "write_gds", "cdl", "write_cdl"]
