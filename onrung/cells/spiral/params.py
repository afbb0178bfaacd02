"""Parameters of an Onrung spiral inductor and the kit rules that bound them.

All lengths are µm.  ``SpiralParams`` validates itself on construction: a geometry the kit rules
(or this generator's own drawing rules) forbid raises :class:`SpiralRuleError` naming the rule,
before anything is drawn or written.

Where each limit comes from ($KIT = $PDK_ROOT/ihp-sg13g2/libs.tech/klayout):

* ``GRID`` 0.005 µm — ``$KIT/tech/drc/rule_decks/sg13g2_tech_default.json`` "grid"; the deck's
  offgrid check (``rule_decks/geometry/3_1_offgrid.drc``, 5 nm) runs on TopMetal1/2 and TopVia2.
* ``W_MIN`` 2.00 — TM2.a (min TopMetal2 width, json "TM2_a"); also the kit inductor's ``Wmin``
  (``$KIT/python/sg13g2_pycell_lib/ihp/inductors_code.py``, defW/minW '2u').  TopMetal1
  crossunders have the same width w, above TM1.a 1.64.
* ``W_MAX`` 25.0 — Slt.c.TM2 (``rule_decks/sg13g2_maximal.drc``; json "Slt_c" 30 µm: widest
  TopMetal2 without slits).  A mitred 90° bend of a w-wide run holds a disc of diameter
  1.17 w (a 45° bend 1.04 w), so w <= 25 keeps every bend below 30 µm.
* ``S_MIN`` 2.10 — the kit inductor's ``Smin`` (inductors_code.py, minS = defS = '2.1u'); it is
  above TM2.b 2.00 (json "TM2_b", TopMetal2 space) and TM1.b 1.64.
* ``D_MIN_KIT`` 15.48 — inductor2's ``DMIN`` (``ihp/inductor2_code.py``).  The PCell also enlarges
  d silently to ``inductor_minD(w, s, nr)`` (``ihp/utility_functions.py``); we refuse instead
  (:func:`kit_min_d` is that formula).  On top of both, this generator needs the innermost
  straight side long enough for the port leads (nr = 1) or the crossunder via landing
  (nr >= 2): :func:`min_d` (computed by ``geometry.min_d_geometric``).
* d on a 0.01 µm grid (so d/2, the octagon's inner apothem, is on the 5 nm grid); w, s on 5 nm.
* ``NR_MAX`` 3 — project limit (the kit sets none): the sweep signs off 1–3 turns; more turns
  are refused rather than shipped unchecked (the generator itself draws any nr).
* ``OUTER_MAX`` 400 — project limit (the kit sets none): the sweep signs off up to 320 µm outer;
  no kit rule this generator meets depends on the size beyond that, but we stop near it.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass

GRID = 0.005
W_MIN = 2.0
W_MAX = 25.0
S_MIN = 2.1
D_MIN_KIT = 15.48
NR_MIN = 1
NR_MAX = 3
OUTER_MAX = 400.0
PORT_SIDES = ("south", "north", "east", "west")

#: rule values the geometry uses (TopVia2 from json "TV2_a", "TV2_b", "TV2_c", "TV2_d")
TV2_SIZE = 0.90
TV2_SPACE = 1.06
TV2_ENC = 0.50          # TopMetal1 and TopMetal2 enclosure of TopVia2 (TV2.c, TV2.d)
TM2_SPACE = 2.00        # TM2.b
TM2_WIDTH = 2.00        # TM2.a


class SpiralRuleError(ValueError):
    """A spiral geometry the kit rules (or this generator's drawing rules) forbid."""


def _on_grid(x: float, g: float) -> bool:
    n = x / g
    return abs(n - round(n)) < 1e-6


def _grid_fix(x: float, grid: float = 0.01) -> float:
    """The PCell's GridFix: truncate to the grid (its SG13_EPSILON ~1e-9 guards float noise)."""
    return math.floor(x / grid + 1e-6) * grid


def kit_min_d(w: float, s: float, nr: int) -> float:
    """``inductor_minD(w, s, nr, grid)`` of the kit PCell (utility_functions.py), 0.01 µm grid."""
    sqrt2 = math.sqrt(2)
    G = _grid_fix
    if nr == 1:
        return G((s + w + w) * (1 + sqrt2) / 2 + 0.01 * 2) * 2
    if nr == 2:
        return G((G(w / sqrt2 + s / 2) + G(s * 0.4143) + 0.02 + w) * 2 * (1 + sqrt2) + 0.01)
    return G(((G(w / sqrt2 + s / 2) + G(s * 0.4143)) * 2 + 2 * s + 4 * w) * (1 + sqrt2))


def min_d(w: float, s: float, nr: int) -> float:
    """Smallest allowed d (µm, on the 0.01 grid) for w, s, nr: kit Dmin, kit minD, our geometry."""
    from onrung.cells.spiral.geometry import min_d_geometric
    return round(max(D_MIN_KIT, kit_min_d(w, s, nr), min_d_geometric(w, s, nr)), 2)


def _fmt(x: float) -> str:
    t = f"{x:.3f}"
    if t.endswith("0"):
        t = t[:-1]
    return t.replace(".", "p").replace("-", "m")


@dataclass(frozen=True)
class SpiralParams:
    """A symmetric octagonal spiral: width w, spacing s, inner diameter d (µm), nr turns.

    ``port_side``: the side the two leads leave from (south, north, east or west); LA is the
    left lead and LB the right one as seen from that side.
    """
    w: float
    s: float
    d: float
    nr: int
    port_side: str = "south"

    def __post_init__(self):
        for name in ("w", "s", "d"):
            v = getattr(self, name)
            if isinstance(v, bool) or not isinstance(v, (int, float)):
                raise SpiralRuleError(f"{name} must be a number (µm), got {v!r}")
            if not math.isfinite(v):
                raise SpiralRuleError(f"{name} = {v} is not a finite number")
            object.__setattr__(self, name, float(v))
        nr = self.nr
        if isinstance(nr, float) and nr.is_integer():
            nr = int(nr)
        if isinstance(nr, bool) or not isinstance(nr, int):
            raise SpiralRuleError(f"nr (turns) must be a whole number, got {self.nr!r}")
        object.__setattr__(self, "nr", nr)
        if self.port_side not in PORT_SIDES:
            raise SpiralRuleError(f"port_side {self.port_side!r} is not one of {PORT_SIDES}")
        w, s, d = self.w, self.s, self.d
        if not _on_grid(w, GRID):
            raise SpiralRuleError(f"w = {w} µm is off the kit's 5 nm drawing grid "
                                  f"(sg13g2_tech_default.json grid {GRID}; offgrid check 3.1)")
        if not _on_grid(s, GRID):
            raise SpiralRuleError(f"s = {s} µm is off the kit's 5 nm drawing grid "
                                  f"(sg13g2_tech_default.json grid {GRID}; offgrid check 3.1)")
        if not _on_grid(d, 2 * GRID):
            raise SpiralRuleError(f"d = {d} µm must be a multiple of 0.01 µm (d/2, the inner "
                                  f"apothem, must sit on the kit's 5 nm grid)")
        if w < W_MIN - 1e-9:
            raise SpiralRuleError(f"w = {w} µm is below the minimum TopMetal2 width {W_MIN} µm "
                                  f"(kit rule TM2.a; inductor Wmin)")
        if w > W_MAX + 1e-9:
            raise SpiralRuleError(f"w = {w} µm is above {W_MAX} µm: wider TopMetal2 needs slits "
                                  f"(kit rule Slt.c.TM2, 30 µm without slits, bends 1.17 w)")
        if s < S_MIN - 1e-9:
            raise SpiralRuleError(f"s = {s} µm is below the kit inductor's minimum spacing "
                                  f"{S_MIN} µm (inductor Smin; TopMetal2 space TM2.b is {TM2_SPACE})")
        if not NR_MIN <= nr <= NR_MAX:
            raise SpiralRuleError(f"nr = {nr} turns is outside {NR_MIN}..{NR_MAX} (kit inductor2 "
                                  f"minimum 1 turn; {NR_MAX} is Onrung's signed-off maximum)")
        if self.outer > OUTER_MAX + 1e-9:
            raise SpiralRuleError(f"outer diameter {self.outer:.3f} µm is above Onrung's "
                                  f"{OUTER_MAX} µm limit")
        dmin = min_d(w, s, nr)
        if d < dmin - 1e-9:
            why = []
            if d < D_MIN_KIT - 1e-9:
                why.append(f"kit inductor2 Dmin {D_MIN_KIT}")
            km = kit_min_d(w, s, nr)
            if d < km - 1e-9:
                why.append(f"kit inductor_minD(w, s, nr) {km:.2f}")
            from onrung.cells.spiral.geometry import min_d_geometric
            gm = min_d_geometric(w, s, nr)
            if d < gm - 1e-9:
                why.append(f"innermost straight side must hold the "
                           f"{'port leads' if nr == 1 else 'crossunder via landing'} {gm:.2f}")
            raise SpiralRuleError(f"d = {d} µm is below the minimum inner diameter {dmin:.2f} µm "
                                  f"for w={w}, s={s}, nr={nr} ({'; '.join(why)})")

    # -- derived ------------------------------------------------------------------------------
    @property
    def outer(self) -> float:
        """Outer diameter (µm, across flats): d + 2 nr w + 2 (nr-1) s."""
        return round(self.d + 2 * self.nr * self.w + 2 * (self.nr - 1) * self.s, 6)

    @property
    def cell_name(self) -> str:
        """Stable cell name, e.g. ``spiral_w2p00_s2p10_d15p48_n1_S``."""
        return (f"spiral_w{_fmt(self.w)}_s{_fmt(self.s)}_d{_fmt(self.d)}_n{self.nr}_"
                f"{self.port_side[0].upper()}")

    def as_dict(self) -> dict:
        d = asdict(self)
        d["outer"] = self.outer
        d["cell_name"] = self.cell_name
        return d
