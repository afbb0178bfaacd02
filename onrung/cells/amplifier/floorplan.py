"""The amplifier's floorplan: where every cell, spiral, pad and run of line goes (µm).

A pure function of the parameters and the spirals (:func:`geometry`), and the layout-aware
sizing that iterates the two (:func:`size_layout`): the runs of line metal between the cells'
taps and the spirals carry inductance in series with the spirals and capacitance at the
nodes, so the spirals are re-sized for what the runs leave (docs/amplifier_layout.md).

Plan (x to the east, N cells, pitch P; every line on TopMetal2)::

            DC pads (top edge)            drain spirals (ports south) hang above the drain line
   term_drain                                                                       G
  ──┴── Ld rev ──┬── Ld 1-2 ──┬── ... ──┬──────────── drain out (a run, no spiral) ── S  output
                 │tap         │tap      │tap     bias                                 G
   G            cell 1       cell 2    cell N
   S ─ DC block ─┴── Lg 1-2 ──┴── ... ──┴───────┐ gate end (a run, no spiral)
   G  input    gate spirals (ports north) hang below the gate line  └─ term_gate

* Gain cells in a row, their cores at the west end of each cell: the gate tap (TopMetal2,
  from the cell's in-bus down to the gate line) and the drain tap (from its out band up to
  the drain line) leave the core at the same x.
* Spirals between taps, centred between them, hanging off the lines; their cells (winding,
  30 µm IND margin, tie ring) abut at most (``SPIRAL_GAP``).
* Lines far enough apart (``line_gap``) that the GSG pads' outer G pads clear the other line.
* The last drain section and the last gate section are runs without a spiral: their length
  (and the drain run's width) is set so the run alone is the section's inductance.
* Ground ("sub"): Metal1 + Metal2 buses under each line (they cover the spirals' tie rings),
  along the cells' bottom and top edges (their rings), straps between them in every gap
  between cells and at both ends, the G pads strapped down to them.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace
from functools import lru_cache

from onrung.magic import Rect, snap

# --- rules and choices (µm) -----------------------------------------------------------------
GRID = 0.005
TM2_SPACE_WIDE = 6.0      # TopMetal2 to TopMetal2 where a run is wider than 5 µm (TM2.bR 5.0)
LINE_W_GATE = 6.0         # gate line and taps (no DC)
TAP_W = 6.0               # taps, both lines
TAP_X0, TAP_X1 = 1.80, 7.80   # tap across x, in gain-cell coordinates (over the in-bus / out band)
GB_W = 8.0                # ground bus width (Metal1 + Metal2)
# between gain cells: the ground strap (GB_W) with 1 µm to either cell's box (the rings' Metal1
# is 0.165 µm inside it; a gap of GB_W alone left 0.165 µm, under M1.b, where N = 2's pitch is
# the cell's own)
CELL_GAP = GB_W + 2.0
SPIRAL_GAP = 0.0          # between spiral cells (their tie rings may abut)
BRIDGE_GAP = 2.0          # the cut in a run where Magic sees the route's black box
CELL_CLEAR = 4.0          # line edge to a cell's edge
LEAF_GAP = 8.0            # between leaf cells and other things
DRAIN_OUT_WIDTHS = (6.0, 8.0, 10.0, 12.0, 16.0, 20.0)
PSD_OVER = 0.03           # a leaf's pSD reaches this far past its drawn size (its rings)
J_TM2 = 6e-3              # A per µm (line_sizing.J_TM2)
SETTLE_L = 2.5e-12        # H: the layout-aware sizing has settled when no spiral moves more
VCAS_W = 3.0              # vcas trunk (Metal4)
DC_W = 3.0                # vdd / en / vg routes (Metal3, Metal4 where they cross)


class FloorplanError(ValueError):
    """A floorplan that cannot be drawn (a section too short for its runs, ...)."""


def _s(x: float) -> float:
    return snap(x)


# --- the pieces -------------------------------------------------------------------------------
@dataclass(frozen=True)
class Inst:
    """A leaf cell (drawn by Magic): key ("gain_cell", "term_gate", ...), Magic cell name,
    where its origin goes and its getcell orientation, and its placed bounding box."""
    key: str
    cell: str
    name: str          # instance name (the netlist's)
    x: float
    y: float
    orient: str
    bbox: Rect


@dataclass(frozen=True)
class SpiralPlace:
    section: str       # "gate in", "drain 1-2", ...
    params: object     # SpiralParams (port side as placed)
    cx: float          # centre of the spiral's cell
    cy: float
    half: float        # half size of its cell

    @property
    def bbox(self) -> Rect:
        return Rect(self.cx - self.half, self.cy - self.half, self.cx + self.half, self.cy + self.half)

    def port(self, name: str) -> tuple[float, float]:
        from onrung.cells.spiral.geometry import spiral
        x, y = spiral(self.params).ports[name]
        return (_s(self.cx + x), _s(self.cy + y))


@dataclass(frozen=True)
class Run:
    """A straight run of line metal: rectangle, axis, and the nets at its two ends (low, high
    coordinate).  Magic sees it cut in the middle by a route black box (its inductance)."""
    name: str
    rect: Rect
    axis: str          # "x" or "y"
    nets: tuple        # (net at the low end, net at the high end)
    layer: str = "metal7"

    @property
    def length(self) -> float:
        return self.rect.w if self.axis == "x" else self.rect.h

    @property
    def width(self) -> float:
        return self.rect.h if self.axis == "x" else self.rect.w

    def halves(self) -> tuple[Rect, Rect, Rect]:
        """(low half, high half, the cut) as Magic draws it."""
        r, g = self.rect, BRIDGE_GAP / 2
        if self.axis == "x":
            m = _s(r.cx)
            return (Rect(r.x0, r.y0, m - g, r.y1), Rect(m + g, r.y0, r.x1, r.y1),
                    Rect(m - g, r.y0, m + g, r.y1))
        m = _s(r.cy)
        return (Rect(r.x0, r.y0, r.x1, m - g), Rect(r.x0, m + g, r.x1, r.y1),
                Rect(r.x0, m - g, r.x1, m + g))


@dataclass(frozen=True)
class PadPlace:
    kind: str          # "gsg" or "dc"
    net: str           # signal net (rfin, rfout, vdd, en, sub)
    side: str          # edge the probe comes from: west, east, north
    cx: float          # signal pad centre
    cy: float
    cell: str          # cell name of the placed (rotated) pad
    feed_end: tuple    # (x, y) centre of the feed's end (where the line starts)
    bbox: Rect = None  # the pad cell's extent, placed


@dataclass
class Floorplan:
    n: int
    pitch: float
    line_gap: float
    yg: float                              # gate line centre
    yd: float                              # drain line centre
    cells: list = field(default_factory=list)      # Inst
    spirals: list = field(default_factory=list)    # SpiralPlace
    pads: list = field(default_factory=list)       # PadPlace
    runs: list = field(default_factory=list)       # Run
    paint: list = field(default_factory=list)      # (magic type, Rect): junctions, stacks, buses
    labels: list = field(default_factory=list)     # (net, magic layer, Rect): the block's pins
    sections: dict = field(default_factory=dict)   # line section -> [element], see chains()
    taps: dict = field(default_factory=dict)       # "g1", "d1", ... -> Run
    outline: Rect = None
    drain_out_w: float = 0.0
    notes: list = field(default_factory=list)

    def outline_box(self) -> Rect:
        """The block's outline: the extent of every cell, spiral, pad and run (no seal ring;
        the GDS's own bounding box is checked against it)."""
        boxes = [c.bbox for c in self.cells] + [sp.bbox for sp in self.spirals]
        boxes += [pd.bbox for pd in self.pads] + [r.rect for r in self.runs]
        boxes += [r for t, r in self.paint]
        return Rect(min(b.x0 for b in boxes), min(b.y0 for b in boxes),
                    max(b.x1 for b in boxes), max(b.y1 for b in boxes))

    def inst(self, name: str) -> Inst:
        for c in self.cells:
            if c.name == name:
                return c
        raise KeyError(name)


# --- leaf geometry ------------------------------------------------------------------------------
@lru_cache(maxsize=None)
def _gain_plan(p):
    from onrung.cells.gain_cell.layout import plan
    return plan(p)


def _leaf_size(key: str, pp: dict) -> tuple[float, float]:
    from onrung.cells.bias.layout import cell_size as bias_size
    from onrung.cells.termination.layout import drawing as tdraw
    from onrung.cells.dcblock.layout import drawing as ddraw
    if key in ("term_gate", "term_drain"):
        return tuple(tdraw(pp[key]).size)
    if key == "dcblock":
        return tuple(ddraw(pp[key]).size)
    if key == "bias":
        return tuple(bias_size(pp[key]))
    raise KeyError(key)


def _leaf_pin(key: str, pp: dict, pin: str) -> Rect:
    """A leaf cell's pin rectangle in its own coordinates (the drawing's label)."""
    from onrung.cells.bias.layout import drawing as bdraw
    from onrung.cells.termination.layout import drawing as tdraw
    from onrung.cells.dcblock.layout import drawing as ddraw
    d = {"term_gate": tdraw, "term_drain": tdraw, "dcblock": ddraw, "bias": bdraw}[key](pp[key])
    for name, _, r in d.labels:
        if name == pin:
            return r
    raise KeyError(f"{key} has no pin {pin}")


def _orient(o: str, x: float, y: float) -> tuple[float, float]:
    """Magic's getcell orientations (measured: docs/amplifier_layout.md)."""
    return {"": (x, y), "90": (y, -x), "180": (-x, -y), "270": (-y, x),
            "v": (x, -y), "h": (-x, y)}[o](x, y) if False else {
        "": lambda: (x, y), "90": lambda: (y, -x), "180": lambda: (-x, -y),
        "270": lambda: (-y, x), "v": lambda: (x, -y), "h": lambda: (-x, y)}[o]()


def placed(r: Rect, x: float, y: float, o: str) -> Rect:
    """Rectangle ``r`` of a cell placed with its origin at (x, y) in orientation ``o``."""
    a = _orient(o, r.x0, r.y0)
    b = _orient(o, r.x1, r.y1)
    return Rect(_s(x + min(a[0], b[0])), _s(y + min(a[1], b[1])),
                _s(x + max(a[0], b[0])), _s(y + max(a[1], b[1])))


def _half(sp) -> float:
    from onrung.cells.spiral.geometry import spiral
    return spiral(sp).bbox[3]


# --- run electricals (sizing) ---------------------------------------------------------------------
def run_L(length: float, width: float) -> float:
    """Partial self inductance of a TopMetal2 run (H): the route model's."""
    from onrung.cells.spiral.model import STACK, bar_self_L
    return bar_self_L(length, width, STACK["TopMetal2"]["t"]) if length > 0 else 0.0


def run_C(length: float, width: float) -> float:
    """Capacitance of a TopMetal2 run to the substrate (F) with Magic's own coefficients
    (area + perimeter, STACK ca / cp): what the extraction will give it, alone."""
    from onrung.cells.spiral.model import STACK
    st = STACK["TopMetal2"]
    return (st["ca"] * length * width + st["cp"] * 2 * (length + width)) * 1e-18


def length_for_L(L: float, width: float) -> float:
    """Length (µm, 5 nm grid) of a TopMetal2 run of ``width`` with inductance ``L``."""
    lo, hi = 1.0, 5000.0
    if run_L(hi, width) < L:
        raise FloorplanError(f"{L * 1e12:.0f} pH needs a run longer than {hi} µm")
    for _ in range(80):
        mid = (lo + hi) / 2
        if run_L(mid, width) < L:
            lo = mid
        else:
            hi = mid
    return _s(hi)


def _pad_bbox(kind: str, pad, side: str, cx: float, cy: float) -> Rect:
    from onrung.cells.pad import geometry as G
    c = G.gsg(pad) if kind == "gsg" else G.dc(pad, "vdd")
    x0, y0, x1, y1 = c.bbox
    rot = {"west": lambda x, y: (y, -x), "east": lambda x, y: (-y, x),
           "south": lambda x, y: (x, y), "north": lambda x, y: (-x, -y)}[side]
    (ax, ay), (bx, by) = rot(x0, y0), rot(x1, y1)
    return Rect(_s(cx + min(ax, bx)), _s(cy + min(ay, by)), _s(cx + max(ax, bx)), _s(cy + max(ay, by)))


# --- the floorplan ---------------------------------------------------------------------------------
def geometry(p, s, pitch_min: float = 0.0) -> Floorplan:
    """Floorplan of amplifier ``p`` (AmpParams) with the spirals and targets of sizing ``s``
    (cell pitch at least ``pitch_min``)."""
    from onrung.cells.amplifier import parts
    from onrung.cells.pad.params import PadParams
    from onrung.cells.spiral.params import SpiralParams
    n = p.n
    pp = parts(p)
    pad = pp["pad"] if isinstance(pp.get("pad"), PadParams) else PadParams()
    gp = _gain_plan(pp["gain_cell"])
    gbb = gp.bbox                                    # gain cell (origin = its core ring's ll)
    gw = gbb.w

    def sp_params(sp, side):
        return None if sp.params is None else replace(sp.params, port_side=side)

    gate_sp = [sp_params(sp, "north") for sp in s.gate]     # in, 1-2, ..., end(None)
    drain_sp = [sp_params(sp, "south") for sp in s.drain]   # rev, 1-2, ..., out(None)
    if gate_sp[-1] is not None or drain_sp[-1] is not None:
        raise FloorplanError("the floorplan draws the gate end and the drain out as runs "
                             "(bar_only sections)")
    hg = [_half(q) if q else 0.0 for q in gate_sp]
    hd = [_half(q) if q else 0.0 for q in drain_sp]

    # pitch: cells side by side, and neighbouring spirals of either line not overlapping
    pitch = max(gw + CELL_GAP, pitch_min)
    for h in (hg, hd):
        for k in range(1, n - 1):
            pitch = max(pitch, h[k] + h[k + 1] + SPIRAL_GAP)
    pitch = _s(math.ceil(pitch / 0.5) * 0.5)

    # lines: far enough apart that a GSG pad's outer G pad clears the other line
    wl_g = LINE_W_GATE
    i_max = n * p.i_cell_mA * 1e-3
    wl_d = max(LINE_W_GATE, *(q.w for q in drain_sp if q is not None))
    line_gap = max(pad.pitch + pad.size / 2 + TM2_SPACE_WIDE + max(wl_g, wl_d) / 2,
                   gbb.h + 2 * CELL_CLEAR + wl_g / 2 + wl_d / 2 + 2 * GB_W + 24.0)
    line_gap = _s(math.ceil(line_gap))
    # the cell row: bottom clearance holds a ground bus, top clearance a ground bus + vcas trunk
    yg = 0.0
    cy = _s(yg + wl_g / 2 + CELL_CLEAR + GB_W + 2.0 - gbb.y0)          # gain cell origin y
    yd = _s(yg + line_gap)
    if yd - wl_d / 2 - CELL_CLEAR < cy + gbb.y1 + GB_W + VCAS_W + 8.0:
        raise FloorplanError("line gap too small for the cell row")

    fp = Floorplan(n=n, pitch=pitch, line_gap=line_gap, yg=yg, yd=yd)
    # gain cells
    x1 = 0.0
    tx = []
    for k in range(1, n + 1):
        cx = _s(x1 + (k - 1) * pitch)
        fp.cells.append(Inst("gain_cell", "gain_cell", f"C{k}", cx, cy, "",
                             Rect(cx + gbb.x0, cy + gbb.y0, cx + gbb.x1, cy + gbb.y1)))
        tx.append(_s(cx + (TAP_X0 + TAP_X1) / 2))
    tap_half = (TAP_X1 - TAP_X0) / 2

    # taps: gate (line top edge -> in-bus stack) and drain (out band stack -> line bottom edge)
    core_in_y1 = 2.70          # top of the in-bus (gain cell coordinates)
    core_out_y0 = 11.18        # bottom of the out band
    for k, c in enumerate(fp.cells, start=1):
        r_g = Rect(_s(tx[k - 1] - tap_half), _s(yg + wl_g / 2), _s(tx[k - 1] + tap_half),
                   _s(c.y - 4.0))
        r_d = Rect(_s(tx[k - 1] - tap_half), _s(c.y + 17.5), _s(tx[k - 1] + tap_half),
                   _s(yd - wl_d / 2))
        fp.taps[f"g{k}"] = Run(f"tap g{k}", r_g, "y", (f"g{k}", f"g{k}_c"))
        fp.taps[f"d{k}"] = Run(f"tap d{k}", r_d, "y", (f"d{k}_c", f"d{k}"))
        fp.runs += [fp.taps[f"g{k}"], fp.taps[f"d{k}"]]
        # stacks at the core: Metal2..TopMetal2 over the in-bus, Metal5..TopMetal2 over the out band
        fp.paint.append(("stack2_7", Rect(r_g.x0, c.y - 4.0, r_g.x1, c.y + core_in_y1)))
        fp.paint.append(("stack5_7", Rect(r_d.x0, c.y + core_out_y0, r_d.x1, c.y + 17.5)))
        # junction squares on the lines (the node)
        fp.paint.append(("metal7", Rect(r_g.x0, yg - wl_g / 2, r_g.x1, yg + wl_g / 2)))
        fp.paint.append(("metal7", Rect(r_d.x0, yd - wl_d / 2, r_d.x1, yd + wl_d / 2)))

    def hrun(name, x_a, x_b, y, w, nets):
        if x_b - x_a < BRIDGE_GAP + 2.0:
            raise FloorplanError(f"run {name} is {x_b - x_a:.2f} µm long: too short to draw")
        r = Run(name, Rect(_s(x_a), _s(y - w / 2), _s(x_b), _s(y + w / 2)), "x", nets)
        fp.runs.append(r)
        return r

    def vrun(name, y_a, y_b, x, w, nets):
        if y_b - y_a < BRIDGE_GAP + 2.0:
            raise FloorplanError(f"run {name} is {y_b - y_a:.2f} µm long: too short to draw")
        r = Run(name, Rect(_s(x - w / 2), _s(y_a), _s(x + w / 2), _s(y_b)), "y", nets)
        fp.runs.append(r)
        return r

    # ---- spirals between taps -----------------------------------------------------------------
    def line_section(line, i, name, sp, half, c_x, y_line, w_line, left_x, right_x, n_left, n_right):
        """Spiral centred at c_x hanging off the line; runs from left_x to its left port and
        from its right port to right_x."""
        # the spiral's cell (its IND marker 1.8 µm inside) stays off the line: the kit's LVS
        # takes any TopMetal2 inside IND for the inductor's; the lead ends touch the line's edge
        if line == "gate":           # ports north: the cell's top edge on the line's bottom edge
            cyy = _s(y_line - w_line / 2 - half)
            lp, rp = "LB", "LA"
        else:                        # ports south: the cell's bottom edge on the line's top edge
            cyy = _s(y_line + w_line / 2 + half)
            lp, rp = "LA", "LB"
        place = SpiralPlace(name, sp, _s(c_x), cyy, half)
        fp.spirals.append(place)
        xl = place.port(lp)[0]
        xr = place.port(rp)[0]
        a = f"{n_left}_{line[0]}{i}a"
        b = f"{n_right}_{line[0]}{i}b"
        r1 = hrun(f"{name} a", left_x, xl + sp.w / 2, y_line, w_line, (n_left, a))
        r2 = hrun(f"{name} b", xr - sp.w / 2, right_x, y_line, w_line, (b, n_right))
        fp.sections[name] = [("run", r1), ("spiral", place, (a, b) if lp == "LA" else (b, a)),
                             ("run", r2)]
        return place

    for k in range(1, n):
        line_section("gate", k, s.gate[k].name, gate_sp[k], hg[k], (tx[k - 1] + tx[k]) / 2, yg, wl_g,
                     tx[k - 1] + tap_half, tx[k] - tap_half, f"g{k}", f"g{k + 1}")
        line_section("drain", k, s.drain[k].name, drain_sp[k], hd[k], (tx[k - 1] + tx[k]) / 2, yd,
                     wl_d, tx[k - 1] + tap_half, tx[k] - tap_half, f"d{k}", f"d{k + 1}")

    # ---- west end: input pads, DC block, gate-in spiral; term_drain, drain-rev spiral ----------
    c_in = max(pitch / 2, hg[0] + (hg[1] if n > 1 else 0) - pitch / 2 + SPIRAL_GAP,
               hg[0] + gbb.x0 - (TAP_X0 + TAP_X1) / 2 + 0.0)
    c_in = max(c_in, hg[0] + 4.0 + tap_half)
    sx_in = _s(tx[0] - c_in)
    dcb_w, dcb_h = _leaf_size("dcblock", pp)        # placed turned 90: a west, b east
    dcb_x = _s(sx_in - hg[0] - LEAF_GAP - dcb_h)     # turned: x extent = its height
    dcb_y = _s(yg + _leaf_pin("dcblock", pp, "a").cx)
    dcb_bb = placed(Rect(0, 0, dcb_w, dcb_h), dcb_x, dcb_y, "90")
    fp.cells.append(Inst("dcblock", "dcblock", "Cblk", dcb_x, dcb_y, "90", dcb_bb))
    a_r = placed(_leaf_pin("dcblock", pp, "a"), dcb_x, dcb_y, "90")
    b_r = placed(_leaf_pin("dcblock", pp, "b"), dcb_x, dcb_y, "90")
    if abs(a_r.cy - yg) > 0.01 or abs(b_r.cy - yg) > 0.01:
        raise FloorplanError("DC block pins are not on the gate line")
    # landing pieces: TopMetal2 from the cell edge over the landing (3 µm) at line width
    fp.paint.append(("metal7", Rect(dcb_bb.x0 - PSD_OVER, yg - pad.feed_w / 2, a_r.x1 + 1.5, yg + pad.feed_w / 2)))
    fp.paint.append(("metal7", Rect(b_r.x0 - 1.5, yg - wl_g / 2, dcb_bb.x1, yg + wl_g / 2)))
    place = SpiralPlace(s.gate[0].name, gate_sp[0], sx_in, _s(yg - wl_g / 2 - hg[0]), hg[0])
    fp.spirals.append(place)
    r1 = hrun("gate in a", dcb_bb.x1, place.port("LB")[0] + gate_sp[0].w / 2, yg, wl_g, ("gin", "gin_gia"))
    r2 = hrun("gate in b", place.port("LA")[0] - gate_sp[0].w / 2, tx[0] - tap_half, yg, wl_g,
              ("g1_gib", "g1"))
    fp.sections[s.gate[0].name] = [("run", r1), ("spiral", place, ("g1_gib", "gin_gia")), ("run", r2)]
    # input GSG: signal pad's feed end on the DC block's west edge
    x_in = _s(dcb_bb.x0 - PSD_OVER - pad.feed_len - pad.size / 2)
    fp.pads.append(PadPlace("gsg", "rfin", "west", x_in, yg, pad.cell_name("gsg") + "_W",
                            (_s(dcb_bb.x0 - PSD_OVER), yg), _pad_bbox("gsg", pad, "west", x_in, yg)))

    # drain reverse termination (turned 180: its landing south) and the drain-rev spiral
    c_rev = max(pitch / 2, hd[0] + (hd[1] if n > 1 else 0) - pitch / 2 + SPIRAL_GAP,
                hd[0] + 4.0 + tap_half)
    sx_rev = _s(tx[0] - c_rev)
    td_w, td_h = _leaf_size("term_drain", pp)
    td_line = _leaf_pin("term_drain", pp, "line")
    # placed turned 180 with its bottom edge just above the drain line's top edge
    td_x = _s(sx_rev - hd[0] - LEAF_GAP)            # its east edge
    td_y = _s(yd + wl_d / 2 + 1.0 + td_h)            # its north edge
    td_bb = placed(Rect(0, 0, td_w, td_h), td_x, td_y, "180")
    fp.cells.append(Inst("term_drain", pp["term_drain"].cell, "TD", td_x, td_y, "180", td_bb))
    tl = placed(td_line, td_x, td_y, "180")
    x_tdl = _s(tl.cx)
    fp.paint.append(("metal7", Rect(x_tdl - wl_d / 2, yd - wl_d / 2, x_tdl + wl_d / 2, tl.y1)))
    place = SpiralPlace(s.drain[0].name, drain_sp[0], sx_rev, _s(yd + wl_d / 2 + hd[0]), hd[0])
    fp.spirals.append(place)
    r1 = hrun("drain rev a", x_tdl + wl_d / 2, place.port("LA")[0] + drain_sp[0].w / 2, yd, wl_d,
              ("dt", "dt_dra"))
    r2 = hrun("drain rev b", place.port("LB")[0] - drain_sp[0].w / 2, tx[0] - tap_half, yd, wl_d,
              ("d1_drb", "d1"))
    fp.sections[s.drain[0].name] = [("run", r1), ("spiral", place, ("dt_dra", "d1_drb")), ("run", r2)]

    # ---- east end: gate-end run and term_gate, the bias cell beside it (south-east), the
    #      drain-out run and the output pads -------------------------------------------------
    # gate end: a run east from tap N, then south to term_gate's landing (at its north edge)
    L_end = s.gate[-1].L_section
    tg_w, tg_h = _leaf_size("term_gate", pp)
    tg_line = _leaf_pin("term_gate", pp, "line")
    # the gate spiral (N-1, N) reaches east to tx[N-1] - pitch/2 + hg[N-1]; the term goes past it
    east_of = max(tx[-1] + tap_half, (tx[-1] - pitch / 2 + hg[n - 1]) if n > 1 else tx[-1])
    x_turn = _s(max(tx[-1] + tap_half + 10.0, east_of + LEAF_GAP + tg_line.cx))
    h_len = x_turn + wl_g / 2 - (tx[-1] + tap_half)
    L_h = run_L(h_len, wl_g)
    if L_h >= L_end - run_L(20.0, wl_g):
        raise FloorplanError(f"gate end: {L_end * 1e12:.0f} pH is less than the east run gives")
    v_len = length_for_L(L_end - L_h, wl_g)
    y_land = _s(yg - wl_g / 2 - v_len)
    r_h = hrun("gate end a", tx[-1] + tap_half, x_turn + wl_g / 2, yg, wl_g, (f"g{n}", "gt_a"))
    r_v = vrun("gate end b", y_land, yg - wl_g / 2, x_turn, wl_g, ("gt", "gt_a"))
    fp.sections[s.gate[-1].name] = [("run", r_h), ("run", r_v)]
    tg_x = _s(x_turn - tg_line.cx)
    tg_y = _s(y_land - (tg_line.y1 - 1.5))
    tg_bb = Rect(tg_x, tg_y, tg_x + tg_w, tg_y + tg_h)
    fp.cells.append(Inst("term_gate", pp["term_gate"].cell, "TG", tg_x, tg_y, "", tg_bb))
    tgl = placed(tg_line, tg_x, tg_y, "")
    fp.paint.append(("metal7", Rect(x_turn - wl_g / 2, tgl.y0, x_turn + wl_g / 2, y_land)))
    # bias cell, turned 90 (vg, vcas on its north edge; vdd, en on its south edge), east of
    # term_gate, north edges level
    b_w, b_h = _leaf_size("bias", pp)
    bx = _s(tg_bb.x1 + 3 * LEAF_GAP)                 # room for the vg route between them
    by = _s(tg_bb.y1)                                # turned 90: the cell hangs below its origin
    b_bb = placed(Rect(0, 0, b_w, b_h), bx, by, "90")
    fp.cells.append(Inst("bias", "bias", "B", bx, by, "90", b_bb))
    vcas_pin = placed(_leaf_pin("bias", pp, "vcas"), bx, by, "90")
    x_riser = _s(vcas_pin.cx)
    # drain out: a run from tap N to the output pad's feed, its width the narrowest of
    # DRAIN_OUT_WIDTHS that carries the current and reaches the target within the room
    L_out = s.drain[-1].L_section
    x_min_pad = max(x_riser + VCAS_W / 2 + LEAF_GAP, cN_x1 := fp.cells[n - 1].bbox.x1 + LEAF_GAP) \
        + pad.size / 2
    x_feed_min = x_min_pad - pad.size / 2 - pad.feed_len
    d_min = x_feed_min - (tx[-1] + tap_half)
    w_out = None
    for w in DRAIN_OUT_WIDTHS:
        if w * J_TM2 < i_max:
            continue
        if run_L(d_min, w) <= L_out:
            w_out = w
            break
    if w_out is None:
        raise FloorplanError(f"drain out: {L_out * 1e12:.0f} pH is less than the shortest run "
                             f"({d_min:.0f} µm) gives at any width {DRAIN_OUT_WIDTHS}")
    d_out = length_for_L(L_out, w_out)
    x_feed = _s(tx[-1] + tap_half + d_out)
    r = hrun("drain out", tx[-1] + tap_half, x_feed, yd, w_out, (f"d{n}", "rfout"))
    fp.sections[s.drain[-1].name] = [("run", r)]
    fp.drain_out_w = w_out
    x_out = _s(x_feed + pad.feed_len + pad.size / 2)
    fp.pads.append(PadPlace("gsg", "rfout", "east", x_out, yd, pad.cell_name("gsg") + "_E",
                            (x_feed, yd), _pad_bbox("gsg", pad, "east", x_out, yd)))
    # dc pads on the south edge below the bias: en, vdd (under their pins) and gnd
    y_dc = _s(min(b_bb.y0, tg_bb.y0) - LEAF_GAP - 30.0 - pad.size / 2 - pad.feed_len)
    x_en = _s(placed(_leaf_pin("bias", pp, "en"), bx, by, "90").cx)
    x_vdd = _s(placed(_leaf_pin("bias", pp, "vdd"), bx, by, "90").cx)
    xs = sorted([x_en, x_vdd])
    base = _s(min(xs) - pad.pitch)
    for k, net in enumerate(("sub", "en" if x_en < x_vdd else "vdd", "vdd" if x_en < x_vdd else "en")):
        xc = _s(base + k * pad.pitch)
        fp.pads.append(PadPlace("dc", net, "south", xc, y_dc,
                                pad.cell_name("dc", "gnd" if net == "sub" else net) + "_S",
                                (xc, _s(y_dc + pad.size / 2 + pad.feed_len)),
                                _pad_bbox("dc", pad, "south", xc, y_dc)))
    # the leaves' boxes as drawn: their rings' pSD reaches PSD_OVER past the drawing's size
    fp.cells = [replace(c, bbox=Rect(c.bbox.x0 - PSD_OVER, c.bbox.y0 - PSD_OVER,
                                     c.bbox.x1 + PSD_OVER, c.bbox.y1 + PSD_OVER)) for c in fp.cells]
    fp.notes.append(f"pitch {pitch} µm, lines {line_gap} µm apart, drain out {d_out:.1f} x {w_out} µm, "
                    f"gate end {h_len:.1f} + {v_len:.1f} µm")
    return fp


# --- layout-aware sizing ---------------------------------------------------------------------------
def wiring(fp: Floorplan, p) -> dict:
    """The runs' inductance per section and capacitance per node (and at the ports), from the
    floorplan: keyword arguments of line_sizing.Targets."""
    from onrung.cells.amplifier import sizing_schematic
    n = fp.n
    s0 = sizing_schematic(p)
    gate_names = [sp.name for sp in s0.gate]
    drain_names = [sp.name for sp in s0.drain]
    lw = {}
    for name, elems in fp.sections.items():
        lw[name] = sum(run_L(e[1].length, e[1].width) for e in elems if e[0] == "run")
    cw_g = [0.0] * n
    cw_d = [0.0] * n
    c_in = c_out = 0.0
    # each run's C goes half to each end's node (a pi section): to the line node g<k> / d<k>
    # its net belongs to (a run-spiral junction to the node on its side), or to the port
    # (gin..., rfout); at the terminations' ends (gt..., dt...) it is left out (docs)
    for r in fp.runs:
        c = run_C(r.length, r.width)
        for net in r.nets:
            base = net.split("_")[0]
            if base.startswith("g") and base[1:].isdigit():
                cw_g[int(base[1:]) - 1] += c / 2
            elif base.startswith("d") and base[1:].isdigit():
                cw_d[int(base[1:]) - 1] += c / 2
            elif base == "gin":
                c_in += c / 2
            elif base == "rfout":
                c_out += c / 2
    tg = fp.taps["g1"]
    td = fp.taps["d1"]
    return {"l_wire_gate": tuple(lw.get(nm, 0.0) for nm in gate_names),
            "l_wire_drain": tuple(lw.get(nm, 0.0) for nm in drain_names),
            "c_wire_gate": tuple(cw_g), "c_wire_drain": tuple(cw_d),
            "l_tap_gate": run_L(tg.length, tg.width), "l_tap_drain": run_L(td.length, td.width),
            # the ports' capacitance: the pad's (and the DC block's) plus the runs' at the port
            "c_port_in": p.targets().c_port_in + c_in, "c_port_out": p.targets().c_port_out + c_out}


@lru_cache(maxsize=None)
def size_layout(p, iterations: int = 8):
    """(sizing, floorplan): spirals re-sized for the floorplan's runs until both settle."""
    from onrung import line_sizing as LS
    from onrung.cells.amplifier import sizing_schematic
    s = sizing_schematic(p)
    names = [s.gate[-1].name, s.drain[-1].name]
    t = LS.with_(p.targets(), bar_only=tuple(names))
    s = LS.size(t, keep=s)
    prev = None
    pitch = 0.0
    for _ in range(iterations):
        # the pitch never shrinks from one iteration to the next: the spirals and the runs
        # between them cannot then chase each other around a rounding step
        fp = geometry(p, s, pitch)
        pitch = fp.pitch
        w = wiring(fp, p)
        t = LS.with_(p.targets(), bar_only=tuple(names), **w)
        s = LS.size(t, keep=s)
        # settled: every spiral within the sizing's 1 pH grid of the last iteration's (a
        # spiral's size moves its runs by a step of d, which may move it back by 1 pH)
        key = [sp.L_target for sp in s.gate + s.drain]
        if prev is not None and max(abs(a - b) for a, b in zip(key, prev)) <= SETTLE_L:
            fp = geometry(p, s, pitch)
            if fp.pitch == pitch:
                return s, fp
        prev = key
    raise FloorplanError(f"layout-aware sizing did not settle in {iterations} iterations")


# --- magnetic coupling inside a section ------------------------------------------------------------
def run_bars(r: Run, forward: bool):
    """A run as one bar (route model's), its current flowing low -> high end if ``forward``."""
    from onrung.cells.route import RouteParams
    from onrung.cells.route.magnetic import route_bar
    rp = RouteParams(round(r.length, 3), round(r.width, 3))
    x0, y0 = (r.rect.x0, r.rect.cy) if r.axis == "x" else (r.rect.cx, r.rect.y0)
    x1, y1 = (r.rect.x1, r.rect.cy) if r.axis == "x" else (r.rect.cx, r.rect.y1)
    if forward:
        return [route_bar(rp, (x0, y0), "+" + r.axis)]
    return [route_bar(rp, (x1, y1), "-" + r.axis)]


def section_mutuals(fp: Floorplan) -> dict:
    """Run name -> the sum of its partial mutual inductances (H) with the other elements of its
    own section (the spiral and the other runs), the current taken along the section (one
    current through every element in series).  Given to each run's model, the section's
    series inductance is its loop inductance sum_ij M_ij, where the spiral model supplies
    L_spiral and each route its self L (docs/amplifier_layout.md)."""
    from onrung.cells.route.magnetic import mutual, placed_bars
    out = {}
    for name, elems in fp.sections.items():
        parts = []                      # (kind, name, bars) with the section's current sense
        for el in elems:
            if el[0] == "run":
                r = el[1]
                # the section runs from its first node to its last; a run's nets say its sense
                parts.append(("run", r.name, r, el))
            else:
                parts.append(("spiral", name, el[1], el))
        # the current's sense along each element: follow the nets from the section's start
        first = elems[0][1].nets[0] if elems[0][0] == "run" else None
        node = first
        bars = []
        for kind, nm, obj, el in parts:
            if kind == "run":
                fwd = obj.nets[0] == node
                node = obj.nets[1] if fwd else obj.nets[0]
                bars.append((nm, run_bars(obj, fwd)))
            else:
                la, lb = el[2]          # nets on LA, LB
                fwd = la == node        # current LA -> LB: the centre lines' own sense
                node = lb if fwd else la
                bs = placed_bars(obj.params, (obj.cx, obj.cy))
                if not fwd:
                    from onrung.cells.spiral import numeric as N
                    bs = [N.Bar(b.p1, b.p0, b.w, b.t, b.kind, b.layer) for b in reversed(bs)]
                bars.append((f"{name} spiral", bs))
        for i, (nm, b) in enumerate(bars):
            if not nm.startswith(name) or nm.endswith("spiral"):
                pass
            if nm.endswith(" spiral"):
                continue
            out[nm] = sum(mutual(b, b2) for j, (nm2, b2) in enumerate(bars) if j != i)
    return out
