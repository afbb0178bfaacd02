"""Geometry of Onrung's pad cells: pure Python (no klayout), every coordinate on the 5 nm grid.

``gsg(p)`` is a row of three pads G-S-G at the probe pitch ``p.pitch``; ``dc(p, label)`` is one
pad.  Each pad is a TopMetal2 square (``p.size``) with

* a passivation opening (Passiv 9/0) ``p.inset`` inside its edge (the probed / bonded area),
* a dfpad (41/0) marker exactly on the metal (the kit's pad recognition; without it the wide
  TopMetal2 needs slits, Slt.c.TM2, and the pad rules do not see a pad),
* fill blockage (``<layer>.nofill``, datatype 23) on every layer below it, so the tile's metal
  and active fill stays out from under the pad and its capacitance stays the one stated here
  (docs/pad.md).

Nothing else is under a pad: no MIM, no gate, no TopVia2 (kit Pad.jR, Pad.kR).  This is our own
drawing; the kit's bondpad cells are not used.

Frame: the signal (or dc) pad is centred on the origin; +y points to the chip interior, -y to
the chip edge where the probe comes from.  A TopMetal2 feed ``p.feed_w`` wide leaves the
signal / dc pad toward +y for ``p.feed_len`` beyond the pad edge (kit Pad.fR: >= 7 µm exit);
its end is the cell's port for that net.  The G pads of the GSG cell carry no feed: they are
not joined inside the cell (docs/pad.md, "Ground pads"): the amplifier's tiler ties each one to
the chip ground ring.

Labels are the ones the kit LVS reads: text on TopMetal2.text (134/25) over TopMetal2 (the deck
connects ``topmetal2_con`` to ``topmetal2_text``, general_connections.lvs), plus a pin shape on
TopMetal2.pin (134/2) inside the metal (DRC Pin.h: pin covered by its drawing layer).
"""
from __future__ import annotations

from dataclasses import dataclass, field

from onrung.cells.pad.params import PadParams, PadRuleError, check_label

NM = 1000

#: GDS (layer, datatype) of every name used (kit tech/sg13g2.lyp; LVS layers_definitions.lvs)
LAYERS = {
    "TopMetal2": (134, 0), "TopMetal2.pin": (134, 2), "TopMetal2.text": (134, 25),
    "Passiv": (9, 0), "dfpad": (41, 0),
    "Activ.nofill": (1, 23), "GatPoly.nofill": (5, 23), "Metal1.nofill": (8, 23),
    "Metal2.nofill": (10, 23), "Metal3.nofill": (30, 23), "Metal4.nofill": (50, 23),
    "Metal5.nofill": (67, 23), "TopMetal1.nofill": (126, 23),
}
NOFILL_LAYERS = ("Activ.nofill", "GatPoly.nofill", "Metal1.nofill", "Metal2.nofill",
                 "Metal3.nofill", "Metal4.nofill", "Metal5.nofill", "TopMetal1.nofill")

#: planted faults (tests and the flow's fault step; never a committed file)
FAULTS = frozenset({
    "no_dfpad",        # dfpad marker left out: kit DRC must fail (Slt.c.TM2)
    "swap_labels",     # gsg: the sig and gnd texts exchanged: LVS judgment must fail
    "no_sig_label",    # gsg/dc: the signal (or dc) text and pin left out: LVS judgment must fail
    "short_sg",        # gsg: a TopMetal2 bridge from the S pad to the left G pad: LVS must fail
})


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    role: str = ""          # "pad", "feed", "opening", "dfpad", "nofill", "pin"
    net: str = ""

    @property
    def poly(self) -> list[tuple[float, float]]:
        return [(self.x0, self.y0), (self.x1, self.y0), (self.x1, self.y1), (self.x0, self.y1)]

    @property
    def w(self) -> float:
        return round(self.x1 - self.x0, 6)

    @property
    def h(self) -> float:
        return round(self.y1 - self.y0, 6)


@dataclass(frozen=True)
class Label:
    layer: str
    text: str
    xy: tuple[float, float]


@dataclass
class PadCell:
    """Every shape of one pad cell (µm) and what it means."""
    name: str
    kind: str                       # "gsg" or "dc"
    params: PadParams
    rects: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: tuple = ()                # net names, in the CDL's pin order
    pads: list = field(default_factory=list)     # (net, metal Rect) per pad, left to right
    ports: dict = field(default_factory=dict)    # net -> (x, y): where the tiler connects
    joins: dict = field(default_factory=dict)    # net -> number of separate pieces (joined outside)
    faults: frozenset = frozenset()

    def shapes(self):
        """(layer name, polygon) for every drawn shape."""
        for r in self.rects:
            yield r.layer, r.poly

    def on(self, layer: str) -> list[Rect]:
        return [r for r in self.rects if r.layer == layer]

    @property
    def bbox(self) -> tuple[float, float, float, float]:
        rs = [r for r in self.rects if r.layer == "TopMetal2"]
        return (min(r.x0 for r in rs), min(r.y0 for r in rs),
                max(r.x1 for r in rs), max(r.y1 for r in rs))


def _um(n: int) -> float:
    return round(n / NM, 3)


def _nm(v: float) -> int:
    return int(round(v * NM))


def _rect(layer, x0, y0, x1, y1, role="", net="") -> Rect:
    return Rect(layer, _um(x0), _um(y0), _um(x1), _um(y1), role, net)


def _check_faults(faults) -> frozenset:
    f = frozenset(faults or ())
    bad = f - FAULTS
    if bad:
        raise PadRuleError(f"unknown pad fault(s) {sorted(bad)}; known: {sorted(FAULTS)}")
    return f


def _pad(cell: PadCell, cx: int, net: str, faults: frozenset) -> Rect:
    """One pad centred on (cx, 0) (nm): metal, opening, dfpad, fill blockage."""
    p = cell.params
    h = _nm(p.size) // 2
    i = _nm(p.inset)
    metal = _rect("TopMetal2", cx - h, -h, cx + h, h, "pad", net)
    cell.rects.append(metal)
    cell.rects.append(_rect("Passiv", cx - h + i, -h + i, cx + h - i, h - i, "opening", net))
    if "no_dfpad" not in faults:
        cell.rects.append(_rect("dfpad", cx - h, -h, cx + h, h, "dfpad", net))
    for lay in NOFILL_LAYERS:
        cell.rects.append(_rect(lay, cx - h, -h, cx + h, h, "nofill", net))
    cell.pads.append((net, metal))
    return metal


def _feed(cell: PadCell, net: str, faults: frozenset) -> None:
    """The TopMetal2 stub from the pad at the origin toward +y; pin and text at its end."""
    p = cell.params
    h = _nm(p.size) // 2
    fw2 = _nm(p.feed_w) // 2
    top = h + _nm(p.feed_len)
    cell.rects.append(_rect("TopMetal2", -fw2, h, fw2, top, "feed", net))
    cell.ports[net] = (0.0, _um(top))
    if "no_sig_label" in faults:
        return
    plen = min(2 * fw2, _nm(p.feed_len))
    cell.rects.append(_rect("TopMetal2.pin", -fw2, top - plen, fw2, top, "pin", net))
    cell.labels.append(Label("TopMetal2.text", net, (0.0, _um(top - plen // 2))))


def _gnd_label(cell: PadCell, metal: Rect, net: str) -> None:
    cell.rects.append(Rect("TopMetal2.pin", metal.x0, metal.y0, metal.x1, metal.y1, "pin", net))
    cell.labels.append(Label("TopMetal2.text", net,
                             (round((metal.x0 + metal.x1) / 2, 3), round((metal.y0 + metal.y1) / 2, 3))))


def gsg(p: PadParams | None = None, faults=()) -> PadCell:
    """G-S-G row at the probe pitch; pins ``sig`` (S pad, via its feed) and ``gnd`` (both G
    pads, each labelled, not joined in the cell)."""
    p = p or PadParams()
    if not isinstance(p, PadParams):
        raise PadRuleError(f"expected PadParams, got {type(p).__name__}")
    faults = _check_faults(faults)
    cell = PadCell(p.cell_name("gsg"), "gsg", p, pins=("sig", "gnd"), faults=faults,
                   joins={"gnd": 2})
    pitch = _nm(p.pitch)
    sig, gnd = ("gnd", "sig") if "swap_labels" in faults else ("sig", "gnd")
    g_left = _pad(cell, -pitch, "gnd", faults)
    _pad(cell, 0, "sig", faults)
    g_right = _pad(cell, pitch, "gnd", faults)
    # feed and its label: the S pad's net (named sig unless the swap fault is planted)
    n_before = len(cell.labels)
    _feed(cell, "sig", faults)
    for k in range(n_before, len(cell.labels)):
        lb = cell.labels[k]
        cell.labels[k] = Label(lb.layer, sig, lb.xy)
    for metal in (g_left, g_right):
        _gnd_label(cell, metal, gnd)
    if "short_sg" in faults:             # 4 µm TopMetal2 across the S-G gap at mid-height
        h = _nm(p.size) // 2
        cell.rects.append(_rect("TopMetal2", -pitch + h - 1000, -2000, -h + 1000, 2000,
                                "bridge", "sig"))
    return cell


def dc(p: PadParams | None = None, label: str = "vdd", faults=()) -> PadCell:
    """One pad with a feed toward +y; its pin and text carry ``label`` (vdd, en, gnd, ...)."""
    p = p or PadParams()
    if not isinstance(p, PadParams):
        raise PadRuleError(f"expected PadParams, got {type(p).__name__}")
    label = check_label(label)
    faults = _check_faults(faults)
    if faults & {"swap_labels", "short_sg"}:
        raise PadRuleError(f"fault(s) {sorted(faults & {'swap_labels', 'short_sg'})} need two "
                           f"nets: they apply to the gsg cell only")
    cell = PadCell(p.cell_name("dc", label), "dc", p, pins=(label,), faults=faults)
    _pad(cell, 0, label, faults)
    _feed(cell, label, faults)
    return cell


def build(kind: str, p: PadParams | None = None, label: str | None = None, faults=()) -> PadCell:
    """``gsg(p)`` or ``dc(p, label)`` by name."""
    if kind == "gsg":
        if label not in (None, "", "sig"):
            raise PadRuleError("the gsg cell's labels are fixed (sig, gnd); label is for dc")
        return gsg(p, faults)
    if kind == "dc":
        return dc(p, label or "vdd", faults)
    raise PadRuleError(f"pad kind {kind!r} is not 'gsg' or 'dc'")
