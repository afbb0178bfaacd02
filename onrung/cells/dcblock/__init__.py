"""On-chip input DC block: a MIM array in series with the RF input.

Why it is on chip (docs/line_sizing.md, "Enable and the input DC block"): the gate line's DC
level is the enable-and-bias cell's (vg, through R_GL).  With the DC block off chip (a lab
DC block of nF), enabling the amplifier must charge that capacitor through the bias cell's
isolation resistor and R_GL: microseconds, against the 100 ns enable row.  On chip, the
coupling capacitor is a few pF and charges in nanoseconds.

    a ──||── b          a: the RF input pad (MIM bottom plates, Metal5)
                        b: the gate line (MIM top plates, TopMetal1)

Sizing: its reactance at the band's lower edge at most ``x_max`` ohm at the low-C corner
(cap_bcs, -10 %): C >= 1 / (2 pi f_lo x_max 0.9), in 30 x 30 um cap_cmim units (an nx x ny
array, as the terminations draw it).
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass
from pathlib import Path

from onrung import jinja
from onrung.cells.termination import CAP_BCS, MIM_UNIT, mim_c

TEMPLATES = Path(__file__).with_name("templates")
PINS = ("a", "b", "sub")
CELL = "dcblock"


class DcBlockError(ValueError):
    """A DC block the cell does not support."""


@dataclass(frozen=True)
class DcBlockParams:
    f_lo_GHz: float = 2.0
    x_max_ohm: float = 7.5

    def __post_init__(self):
        for k, lo, hi in (("f_lo_GHz", 0.1, 20.0), ("x_max_ohm", 1.0, 50.0)):
            v = getattr(self, k)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) \
                    or not lo <= v <= hi:
                raise DcBlockError(f"{k} = {v!r} is outside {lo:g}..{hi:g}")
        if self.n_mim > 16:
            raise DcBlockError(f"{self.n_mim} MIMs: more than the cell's 4 x 4 array")

    @property
    def c_need(self) -> float:
        return 1.0 / (2 * math.pi * self.f_lo_GHz * 1e9 * self.x_max_ohm * CAP_BCS)

    @property
    def ny(self) -> int:
        return math.ceil(math.sqrt(math.ceil(self.c_need / mim_c(1))))

    @property
    def nx(self) -> int:
        return math.ceil(math.ceil(self.c_need / mim_c(1)) / self.ny)

    @property
    def n_mim(self) -> int:
        return self.nx * self.ny

    @property
    def c_drawn(self) -> float:
        return mim_c(self.n_mim)

    def as_dict(self) -> dict:
        d = asdict(self)
        d.update(nx=self.nx, ny=self.ny, n_mim=self.n_mim, mim=MIM_UNIT,
                 c_drawn_pF=round(self.c_drawn * 1e12, 4), cell=CELL)
        return d


def spice_subckt(p: DcBlockParams) -> str:
    return jinja.render(TEMPLATES, "dcblock.spice.j2", p=p.as_dict(), pins=PINS)


def cdl_subckt(p: DcBlockParams, **override) -> str:
    return jinja.render(TEMPLATES, "dcblock.cdl.j2", p=p.as_dict() | override, pins=PINS)
