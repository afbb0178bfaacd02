"""Parameters of an Onrung route: one straight inductive metal run of an artificial line.

A *route* stands for a straight run of TopMetal2 (or TopMetal1 / Metal5) between two points of a
line (a gain cell's tap, a spiral's port, a pad).  In the layout the run is plain metal; Magic
cuts it with a tiny two-port black box whose SPICE model (``model.spice_subckt``) carries the
run's series inductance and resistance, while Magic's own extraction supplies the run's
capacitance.  All lengths are µm.

Limits ($KIT = $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks):

* grid 0.005 µm — ``sg13g2_tech_default.json`` "grid"; length and width must lie on it
  (a run drawn between on-grid points has an on-grid length; the width is a drawn dimension).
* minimum width — TM2.a 2.00 (json "TM2_a"), TM1.a 1.64 ("TM1_a"), M5.a 0.20 ("Mn_a").
* maximum width 30.0 — Slt.c.<layer> (``sg13g2_maximal.drc``: "Max. … width without requiring
  a slit = 30.00"; the check sizes the metal down by 3 + 12 µm and up by 15 µm, so a 30.000 µm
  wide strip vanishes and passes, 30.005 fails).  The same 30 µm for all three layers.
  A junction of a route with wider metal (a T or an L) can hold a wider disc than the route
  itself: that is the layout's business, not checked here.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass

GRID = 0.005
W_MAX = 30.0          # Slt.c (all metals): widest run without slits
#: layer -> (short tag for cell names, minimum width µm, rule name)
LAYERS = {
    "TopMetal2": ("tm2", 2.00, "TM2.a"),
    "TopMetal1": ("tm1", 1.64, "TM1.a"),
    "Metal5": ("m5", 0.20, "M5.a"),
}


class RouteError(ValueError):
    """A route the kit rules (or this model's domain) forbid."""


def _on_grid(x: float, g: float = GRID) -> bool:
    n = x / g
    return abs(n - round(n)) < 1e-6


def _fmt3(x: float) -> str:
    """Three decimals (the 5 nm grid needs them), '.' -> 'p': 6.0 -> '6p000'."""
    return f"{x:.3f}".replace(".", "p").replace("-", "m")


@dataclass(frozen=True)
class RouteParams:
    """A straight run ``length`` µm long (centre line, port a to port b) and ``width`` µm wide
    on ``layer`` ("TopMetal2", "TopMetal1" or "Metal5")."""
    length: float
    width: float
    layer: str = "TopMetal2"

    def __post_init__(self):
        for name in ("length", "width"):
            v = getattr(self, name)
            if isinstance(v, bool) or not isinstance(v, (int, float)):
                raise RouteError(f"{name} must be a number (µm), got {v!r}")
            if not math.isfinite(v):
                raise RouteError(f"{name} = {v} is not a finite number")
            object.__setattr__(self, name, float(v))
        if self.layer not in LAYERS:
            raise RouteError(f"layer {self.layer!r} is not one of {sorted(LAYERS)}")
        _, wmin, rule = LAYERS[self.layer]
        if not self.length > 0:
            raise RouteError(f"length = {self.length} µm must be > 0")
        if not _on_grid(self.length):
            raise RouteError(f"length = {self.length} µm is off the kit's 5 nm grid")
        if not _on_grid(self.width):
            raise RouteError(f"width = {self.width} µm is off the kit's 5 nm grid")
        if self.width < wmin - 1e-9:
            raise RouteError(f"width = {self.width} µm is below the minimum {self.layer} width "
                             f"{wmin} µm (kit rule {rule})")
        if self.width > W_MAX + 1e-9:
            raise RouteError(f"width = {self.width} µm is above {W_MAX} µm: wider {self.layer} "
                             f"needs slits (kit rule Slt.c)")

    @property
    def tag(self) -> str:
        return LAYERS[self.layer][0]

    @property
    def cell_name(self) -> str:
        """Stable cell name, e.g. ``route_tm2_w6p000_l160p000``."""
        return f"route_{self.tag}_w{_fmt3(self.width)}_l{_fmt3(self.length)}"

    def as_dict(self) -> dict:
        d = asdict(self)
        d["cell_name"] = self.cell_name
        return d
