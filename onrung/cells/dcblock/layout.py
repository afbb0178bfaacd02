"""Layout of the input DC block as a Magic drawing (pure function of the parameters).

Floor plan (bottom to top, inside a contacted p+ ring tied to ``sub``)::

    ring
    a stack     Metal5..TopMetal2 (+TopVia1, TopVia2); pin a on TopMetal2 (to the RF pad)
    a strap     Metal5 joining the bottom plates' tabs (the array's bottom edge)
    MIM array   nx x ny cap_cmim 30 x 30 um (kit generator; onrung.cells.termination.layout)
    b bar       TopMetal1 joining the top plates' tabs, with a TopMetal2 landing; pin b
    ring

The bottom plates face the pad: their larger capacitance to the substrate then loads the
pad's node, which the first gate spiral's extra inductance already compensates, instead of
the gate line.  Faults: ``short`` (Metal5 from the strap to a top-plate tab column: LVS),
``spacing`` (M1.b: DRC).
"""
from __future__ import annotations

from onrung.cells.dcblock import CELL, DcBlockParams
from onrung.cells.termination.layout import (GAP, MARGIN, RING_W, STACK, mim_array, ring,
                                              spacing_fault)
from onrung.magic import Drawing, Rect, snap

FAULTS = frozenset({"short", "spacing"})
TM1_CLEAR = 1.70      # the a stack's TopMetal1 below the top plates' bottom tabs (TM1.b 1.64)


def drawing(p: DcBlockParams, faults=frozenset()) -> Drawing:
    faults = frozenset(faults)
    bad = faults - FAULTS
    if bad:
        raise ValueError(f"unknown faults {sorted(bad)}; known: {sorted(FAULTS)}")
    d = Drawing(CELL, notes=[f"params: {p.as_dict()}", f"faults: {sorted(faults)}"])
    x0 = snap(RING_W + MARGIN)
    ya = x0                                        # a stack bottom
    yc0 = snap(ya + STACK + TM1_CLEAR)             # array bottom
    arr = mim_array(d, p.nx, p.ny, x0, yc0)
    cw, bar, xm = arr["cw"], arr["bar"], arr["x_mid"]
    a_st = Rect(xm - STACK / 2, ya, xm + STACK / 2, ya + STACK)
    d.stack(a_st, 5, 7)
    strap = Rect(x0, a_st.y0, x0 + cw, yc0 + 0.3)  # Metal5: stack and bottom-plate tabs
    d.P("m5", strap)
    b_st = Rect(xm - STACK / 2, bar.y0, xm + STACK / 2, bar.y1)
    d.stack(b_st, 6, 7)
    rx1 = snap(x0 + cw + MARGIN + RING_W)
    ry1 = snap(bar.y1 + GAP + RING_W)
    d.size = (rx1, ry1)
    ring(d, rx1, ry1)
    d.labels.append(("a", "metal7", a_st.inset(0.5)))
    d.labels.append(("b", "metal7", b_st.inset(0.5)))
    if "short" in faults:       # Metal5 up the array's left edge to the top edge: a to b plates
        d.P("m5", Rect(x0, a_st.y0, x0 + 1.0, bar.y1))
        d.P("via5", Rect(x0 + 0.6, bar.y0 + 0.5, x0 + 1.0 + 0.6, bar.y1 - 0.5))
        d.P("metal6", Rect(x0, bar.y0, x0 + 1.6, bar.y1))
    if "spacing" in faults:
        spacing_fault(d, RING_W + 0.3, ry1 / 2)
    return d
