"""Line termination: an rppd resistor from the line to an AC ground (a MIM array to the
ground ring).  Used at the far end of the gate line (R_GL) and the reverse end of the
drain line (R_DL).

Circuit (one source of truth for the simulation netlist, the LVS netlist and the layout)::

    line ──[ rppd  R ]── ac ──||── sub          (MIM array: nx x ny cap_cmim 30 x 30 um)
                          │
                          └── pin: the gate line's bias feed (the enable-and-bias cell's vg
                              drives it through its isolation resistor); left open at the
                              drain line, where the MIM blocks the drain supply's DC

The drain supply does not pass through this cell: the drains take their DC through the
output (an external bias tee on the RF output, bench-only here; see docs/termination.md),
and the MIM keeps that DC out of R_DL.

Sizing (pure functions of ``r_ohm``; docs/termination.md derives each number):

* rppd: kit model R = rsh l / (w + xw) + 2 rz / w with rsh 260 ohm/sq, xw 0.006 um,
  rz = 35 ohm um per head (cornerRES.lib res_typ, resistors_mod.lib ``rppd``); w is the
  narrowest multiple of 0.5 um that keeps l >= 1 um (the body, not the heads, then
  carries most of R), l solves the formula on a 10 nm grid.
* MIM: the AC ground's reactance at the band's lower edge ``f_lo`` keeps the termination's
  phase within ``phase_design_deg`` at the low-capacitance corner (cap_bcs, -10 %):
  C >= 1 / (2 pi f_lo R tan(phase) 0.9); 30 x 30 um units (Magic's largest cap_cmim),
  1.5 fF/um^2 + 40 aF/um perimeter (capacitors_mod.lib cmim_core), in an nx x ny array.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass
from pathlib import Path

from onrung import jinja

TEMPLATES = Path(__file__).with_name("templates")
PINS = ("line", "ac", "sub")

#: kit rppd model (cornerRES.lib res_typ; resistors_mod.lib subckt rppd / model res_rppd)
RSH = 260.0           # ohm/sq, typical
XW = 0.006            # um added to w (weff)
RZ = 35.0             # ohm*um per head (rzspec / w)
#: kit cap_cmim (cornerCAP.lib cap_typ; capacitors_mod.lib cmim_core)
CAREA = 1.5e-15       # F/um^2
CPERI = 40e-18        # F/um
MIM_UNIT = 30.0       # um, side of one MIM (Magic's cap_cmim generator maximum)
MIM_GAP = 1.8         # um between MIMs in the generator's array
CAP_BCS = 0.9         # cap_bcs scales the area capacitance by 0.9

R_MIN, R_MAX = 40.0, 150.0
L_MIN = 1.0           # um, shortest body the sizing accepts
W_STEP = 0.5          # um


class TerminationError(ValueError):
    """A termination the cell does not support."""


def rppd_r(w: float, l: float, rsh: float = RSH) -> float:
    """The kit's rppd resistance (ohm) for a straight body w x l (um), b = 0."""
    return rsh * l / (w + XW) + 2 * RZ / w


def mim_c(n: int, side: float = MIM_UNIT, carea: float = CAREA) -> float:
    """Capacitance (F) of n square MIMs of ``side`` um: area and perimeter terms."""
    return n * (side * side * carea + 4 * side * CPERI)


@dataclass(frozen=True)
class TerminationParams:
    r_ohm: float
    f_lo_GHz: float = 2.0
    phase_design_deg: float = 8.0

    def __post_init__(self):
        r = self.r_ohm
        if isinstance(r, bool) or not isinstance(r, (int, float)) or not math.isfinite(r):
            raise TerminationError(f"r_ohm must be a number, got {r!r}")
        if not R_MIN <= r <= R_MAX:
            raise TerminationError(f"r_ohm = {r:g} ohm is outside the cell's range "
                                   f"{R_MIN:g}..{R_MAX:g} ohm")
        if not 0.1 <= self.f_lo_GHz <= 20:
            raise TerminationError(f"f_lo_GHz = {self.f_lo_GHz} is outside 0.1..20 GHz")
        if not 1 <= self.phase_design_deg <= 30:
            raise TerminationError(f"phase_design_deg = {self.phase_design_deg} is outside 1..30")
        object.__setattr__(self, "r_ohm", float(r))

    # --- rppd
    @property
    def w(self) -> float:
        """Body width (um): the narrowest 0.5 um step with l >= L_MIN."""
        w = W_STEP
        while rppd_r(w, L_MIN) > self.r_ohm:
            w += W_STEP
        return round(w, 3)

    @property
    def l(self) -> float:
        """Body length (um) on a 10 nm grid solving rppd_r(w, l) = r_ohm (the body is
        centred on the generator's origin, so half of it must sit on the 5 nm grid; Magic's
        generator rounds a 5 nm length up, which LVS then finds)."""
        w = self.w
        l = (self.r_ohm - 2 * RZ / w) * (w + XW) / RSH
        return round(round(l / 0.01) * 0.01, 3)

    @property
    def r_drawn(self) -> float:
        return rppd_r(self.w, self.l)

    # --- MIM
    @property
    def c_need(self) -> float:
        f = self.f_lo_GHz * 1e9
        return 1.0 / (2 * math.pi * f * self.r_ohm * math.tan(math.radians(self.phase_design_deg))
                      * CAP_BCS)

    @property
    def n_mim(self) -> int:
        return self.nx * self.ny

    @property
    def ny(self) -> int:
        n = math.ceil(self.c_need / mim_c(1))
        return math.ceil(math.sqrt(n))

    @property
    def nx(self) -> int:
        n = math.ceil(self.c_need / mim_c(1))
        return math.ceil(n / self.ny)

    @property
    def c_drawn(self) -> float:
        return mim_c(self.n_mim)

    @property
    def cell(self) -> str:
        return "termination_r" + f"{self.r_ohm:g}".replace(".", "p")

    def as_dict(self) -> dict:
        d = asdict(self)
        d.update(w=self.w, l=self.l, nx=self.nx, ny=self.ny, n_mim=self.n_mim,
                 mim=MIM_UNIT, r_drawn=round(self.r_drawn, 3),
                 c_drawn_pF=round(self.c_drawn * 1e12, 4), cell=self.cell)
        return d


def spice_subckt(p: TerminationParams) -> str:
    """Simulation subcircuit (kit X-calls)."""
    return jinja.render(TEMPLATES, "termination.spice.j2", p=p.as_dict(), pins=PINS)


def cdl_subckt(p: TerminationParams, **override) -> str:
    """LVS netlist (CDL letters).  ``override`` replaces written values (w, l, n_mim) to
    plant a wrong schematic in a test."""
    d = p.as_dict() | override
    return jinja.render(TEMPLATES, "termination.cdl.j2", p=d, pins=PINS)
