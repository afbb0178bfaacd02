"""Parameters of Onrung's probe / bond pads and the kit rules that bound them.

All lengths are µm.  ``PadParams`` validates itself on construction: a geometry the kit rules
forbid raises :class:`PadRuleError` naming the rule, before anything is drawn or written.

A pad here is a square of TopMetal2 (``size``) with a passivation opening (Passiv 9/0) ``inset``
inside its edge and a dfpad (41/0) marker exactly on the metal.  The kit measures the *pad*
as the opening: ``Passiv_dfpad = Passiv & dfpad`` (sg13g2_maximal.drc), ``pad = Passiv & dfpad &
TopMetal2`` (ihp-sg13g2.drc).  Where each limit comes from ($KIT = $PDK_ROOT/ihp-sg13g2/libs.tech/
klayout/tech/drc):

* ``GRID`` 0.005 — ``$KIT/rule_decks/sg13g2_tech_default.json`` "grid"; offgrid checks
  (``rule_decks/geometry/3_1_offgrid.drc``, and OffGrid.dfpad in docs/extra_rules.md).  ``size``
  and ``feed_w`` must be multiples of 0.01 µm so that the centred shapes stay on the 5 nm grid.
* ``OPEN_MIN`` 30.0 — Pad.aR, min. recommended pad width (json "Pad_aR"; checked on
  Passiv & dfpad by sg13g2_maximal.drc).  The opening ``size - 2 inset`` must be >= 30.
* ``SIZE_MAX`` 150.0 — Pad.a1, max. pad width (docs/extra_rules.md; sg13g2_maximal.drc
  ``Passiv_Pad_a1``, measured on Passiv).  Onrung applies it to the TopMetal2 square, so the
  opening (smaller) meets it too.
* ``INSET_MIN`` 2.1 — Pas.c, min. TopMetal2 enclosure of Passiv (json "Pas_c"; the deck checks it
  only inside a seal ring, 5_27_passiv.drc; we honour it everywhere).  Pas.a 2.1 (opening width)
  is implied by Pad.aR.
* ``OPEN_SPACE_MIN`` 8.4 — Pad.bR, min. recommended pad space (json "Pad_bR", on Passiv & dfpad).
* ``TM2_SPACE_WIDE`` 5.0 — TM2.bR, min. space of TopMetal2 lines wider than 5 µm with more than
  50 µm parallel run (json "TM2_bR", "TM2_bR_w", "TM2_bR_cr"; 5_25_topmetal2.drc).  Applied to
  every pad pair (it binds for pads above 50 µm; below, TM2.b 2.0 would do, we keep 5.0).
* ``FEED_W_MIN`` 2.0 — TM2.a, min. TopMetal2 width (json "TM2_a").
* ``FEED_W_MAX`` 30.0 — Slt.c.TM2, max. TopMetal2 width without slits (json "Slt_c"; the feed is
  outside dfpad, so the slit rule applies to it; inside dfpad it does not: Slt.e, sltc_TM2 =
  TopMetal2 not dfpad in sg13g2_maximal.drc).
* ``FEED_LEN_MIN`` 7.0 — Pad.fR, min. recommended metal exit length (json "Pad_fR";
  beol/6_9_pad.drc: the exit metal must reach 7 µm beyond the dfpad edge).
* ``PITCH_MAX`` 250.0, ``FEED_LEN_MAX`` 100.0 — project limits (the kit sets none): the
  largest common GSG probe pitch, and a stub, not a line (the tiler draws the line).
"""
from __future__ import annotations

import math
import re
from dataclasses import asdict, dataclass

GRID = 0.005
OPEN_MIN = 30.0          # Pad.aR
SIZE_MAX = 150.0         # Pad.a1
INSET_MIN = 2.1          # Pas.c
OPEN_SPACE_MIN = 8.4     # Pad.bR
TM2_SPACE_WIDE = 5.0     # TM2.bR
FEED_W_MIN = 2.0         # TM2.a
FEED_W_MAX = 30.0        # Slt.c.TM2
FEED_LEN_MIN = 7.0       # Pad.fR
FEED_LEN_MAX = 100.0     # project
PITCH_MAX = 250.0        # project
SIZE_MIN = round(OPEN_MIN + 2 * INSET_MIN, 3)     # 34.2 at the minimum inset

#: a dc pad's label: a net name the kit LVS and a CDL both take as is
LABEL_RE = re.compile(r"^[A-Za-z][A-Za-z0-9_]{0,31}$")


class PadRuleError(ValueError):
    """A pad geometry (or label) the kit rules, or this generator's rules, forbid."""


def _on_grid(x: float, g: float) -> bool:
    n = x / g
    return abs(n - round(n)) < 1e-6


def _fmt(x: float) -> str:
    t = f"{x:.3f}".rstrip("0")
    if t.endswith("."):
        t += "0"
    return t.replace(".", "p")


def min_pitch(size: float, inset: float = INSET_MIN) -> float:
    """Smallest pad pitch (centre to centre, µm) for pads of ``size`` and ``inset``:
    openings >= Pad.bR 8.4 apart and metal >= TM2.bR 5.0 apart; rounded up to the 5 nm grid."""
    p = max(size + TM2_SPACE_WIDE, size - 2 * inset + OPEN_SPACE_MIN)
    return round(math.ceil(p / GRID - 1e-6) * GRID, 3)


def check_label(label) -> str:
    """A dc pad's label (net name): letters, digits, underscore, starting with a letter."""
    if not isinstance(label, str) or not LABEL_RE.match(label):
        raise PadRuleError(f"label {label!r} is not a usable net name (a letter, then letters, "
                           f"digits or '_', at most 32 characters)")
    return label


@dataclass(frozen=True)
class PadParams:
    """A square TopMetal2 pad (and, for the GSG cell, its row of three).

    size      TopMetal2 square side (µm); dfpad (41/0) covers exactly this square.
    inset     passivation (Passiv 9/0) opening inset from the metal edge (µm); the opening is
              the probed / bonded area, ``size - 2 inset`` wide.
    pitch     GSG *probe pitch*: centre-to-centre distance of neighbouring pads in the G-S-G
              row (µm), the pitch of the RF probe that lands on them (100 µm: a common
              GSG-100 probe).  The dc cell is one pad; the tiler places a row of them at this
              pitch, so it is checked (Pad.bR, TM2.bR) for every kind.
    feed_w    width of the TopMetal2 stub leaving each signal / dc pad toward the chip
              interior (+y) (µm); the tiler continues the line from its end.
    feed_len  length of that stub beyond the pad edge (µm).
    """
    size: float = 60.0
    inset: float = 2.1
    pitch: float = 100.0
    feed_w: float = 10.0
    feed_len: float = 10.0

    def __post_init__(self):
        for name in ("size", "inset", "pitch", "feed_w", "feed_len"):
            v = getattr(self, name)
            if isinstance(v, bool) or not isinstance(v, (int, float)):
                raise PadRuleError(f"{name} must be a number (µm), got {v!r}")
            if not math.isfinite(v):
                raise PadRuleError(f"{name} = {v} is not a finite number")
            object.__setattr__(self, name, float(v))
        s, i, p, fw, fl = self.size, self.inset, self.pitch, self.feed_w, self.feed_len
        for name, v, g in (("size", s, 2 * GRID), ("feed_w", fw, 2 * GRID), ("inset", i, GRID),
                           ("pitch", p, GRID), ("feed_len", fl, GRID)):
            if not _on_grid(v, g):
                raise PadRuleError(
                    f"{name} = {v} µm is off the grid: it must be a multiple of {g:g} µm (kit "
                    f"drawing grid {GRID} µm, sg13g2_tech_default.json; "
                    + ("centred shapes need half of it on the grid)" if g > GRID else
                       "offgrid check 3.1)"))
        if i < INSET_MIN - 1e-9:
            raise PadRuleError(f"inset = {i} µm is below {INSET_MIN} µm: TopMetal2 must enclose "
                               f"the passivation opening by {INSET_MIN} µm (kit rule Pas.c)")
        if s > SIZE_MAX + 1e-9:
            raise PadRuleError(f"pad size = {s} µm is above the kit's maximum pad width "
                               f"{SIZE_MAX} µm (kit rule Pad.a1)")
        if self.opening < OPEN_MIN - 1e-9:
            raise PadRuleError(f"passivation opening = {self.opening:.3f} µm (size {s} - 2 x inset "
                               f"{i}) is below the kit's recommended minimum pad width {OPEN_MIN} "
                               f"µm (kit rule Pad.aR): size must be >= {OPEN_MIN + 2 * i:.2f} µm")
        pmin = min_pitch(s, i)
        if p < pmin - 1e-9:
            raise PadRuleError(
                f"pitch = {p} µm leaves {p - self.opening:.3f} µm between openings and "
                f"{p - s:.3f} µm between pad metal: the kit needs >= {OPEN_SPACE_MIN} µm between "
                f"openings (Pad.bR) and >= {TM2_SPACE_WIDE} µm between wide TopMetal2 (TM2.bR); "
                f"minimum pitch for size {s}, inset {i} is {pmin:.3f} µm")
        if p > PITCH_MAX + 1e-9:
            raise PadRuleError(f"pitch = {p} µm is above Onrung's {PITCH_MAX} µm limit (the largest "
                               f"signed-off GSG probe pitch)")
        if fw < FEED_W_MIN - 1e-9:
            raise PadRuleError(f"feed_w = {fw} µm is below the minimum TopMetal2 width "
                               f"{FEED_W_MIN} µm (kit rule TM2.a)")
        if fw > min(FEED_W_MAX, s) + 1e-9:
            raise PadRuleError(f"feed_w = {fw} µm is above {min(FEED_W_MAX, s)} µm: wider "
                               f"TopMetal2 outside dfpad needs slits (kit rule Slt.c.TM2, "
                               f"{FEED_W_MAX} µm) and the feed cannot be wider than the pad")
        if fl < FEED_LEN_MIN - 1e-9:
            raise PadRuleError(f"feed_len = {fl} µm is below the kit's recommended metal exit "
                               f"length {FEED_LEN_MIN} µm (kit rule Pad.fR)")
        if fl > FEED_LEN_MAX + 1e-9:
            raise PadRuleError(f"feed_len = {fl} µm is above Onrung's {FEED_LEN_MAX} µm stub "
                               f"limit (the tiler draws the line beyond it)")

    # -- derived ------------------------------------------------------------------------------
    @property
    def opening(self) -> float:
        """Passivation opening side (µm): the pad width as the kit measures it."""
        return round(self.size - 2 * self.inset, 6)

    def cell_name(self, kind: str, label: str | None = None) -> str:
        """Stable cell name, e.g. ``pad_gsg_s60p0_i2p1_p100p0_f10p0x10p0`` or
        ``pad_dc_vdd_s60p0_i2p1_f10p0x10p0``."""
        f = f"f{_fmt(self.feed_w)}x{_fmt(self.feed_len)}"
        if kind == "gsg":
            return f"pad_gsg_s{_fmt(self.size)}_i{_fmt(self.inset)}_p{_fmt(self.pitch)}_{f}"
        if kind == "dc":
            return f"pad_dc_{check_label(label)}_s{_fmt(self.size)}_i{_fmt(self.inset)}_{f}"
        raise PadRuleError(f"pad kind {kind!r} is not 'gsg' or 'dc'")

    def as_dict(self) -> dict:
        d = asdict(self)
        d["opening"] = self.opening
        d["min_pitch"] = min_pitch(self.size, self.inset)
        return d

    @classmethod
    def smallest(cls) -> "PadParams":
        """The smallest pad the rules allow, at its minimum pitch, narrowest and shortest feed."""
        return cls(size=SIZE_MIN, inset=INSET_MIN, pitch=min_pitch(SIZE_MIN, INSET_MIN),
                   feed_w=FEED_W_MIN, feed_len=FEED_LEN_MIN)

    @classmethod
    def largest(cls) -> "PadParams":
        """The largest pad, at its minimum pitch (the tightest row), widest feed."""
        return cls(size=SIZE_MAX, inset=INSET_MIN, pitch=min_pitch(SIZE_MAX, INSET_MIN),
                   feed_w=FEED_W_MAX, feed_len=FEED_LEN_MIN)
