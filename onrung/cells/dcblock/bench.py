"""DC-block bench: the series impedance between a and b, and what each side adds to ground.

Figures (two-port, sub grounded; Y from S):
  x_<f>g      |Z_series(f)| = |1 / Y21| at each frequency of the block's rows, ohm
  c_pF        the series capacitance at the sweep's first point, -1 / (w Im Z_series)
  c_a_fF      shunt C at a (pad side): Im(Y11 + Y21) / w at 5 GHz
  c_b_fF      shunt C at b (line side): Im(Y22 + Y12) / w at 5 GHz
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from onrung import jinja, sim, spec as spec_mod
from onrung.cells.dcblock import CELL, TEMPLATES, DcBlockParams

BLOCK = "dcblock"
NPTS, FSTART, FSTOP = 200, 0.1e9, 20e9
F_SHUNT = 5e9


@dataclass(frozen=True)
class Conditions:
    f_lo_GHz: float
    x_max_ohm: float
    z0: float
    freqs_GHz: tuple
    corners: tuple
    corner_defs: dict

    @classmethod
    def from_spec(cls, s: spec_mod.Spec | None = None) -> "Conditions":
        s = s or spec_mod.load()
        c = s.block_conditions(BLOCK)
        freqs = sorted({float(r.conditions["f_GHz"]) for r in s.block_rows(BLOCK)
                        if "f_GHz" in r.conditions})
        return cls(f_lo_GHz=float(c["f_lo_GHz"]), x_max_ohm=float(c["x_max_ohm"]),
                   z0=float(c["z0_ohm"]), freqs_GHz=tuple(freqs), corners=tuple(c["corners"]),
                   corner_defs=s.corners())

    def params(self) -> DcBlockParams:
        return DcBlockParams(f_lo_GHz=self.f_lo_GHz, x_max_ohm=self.x_max_ohm)

    def record(self, corner: str) -> dict:
        rec = {"corner": dict(self.corner_defs[corner]), "f_lo_GHz": self.f_lo_GHz,
               "x_max_ohm": self.x_max_ohm, "z0_ohm": self.z0}
        for f in self.freqs_GHz:
            rec[f"f_x_{f:g}g_GHz"] = f
        return rec


def deck(cell_netlist: str, corner: str, cond: Conditions, view: str = "schematic") -> str:
    c = cond.corner_defs[corner]
    return jinja.render(TEMPLATES, "bench.j2", cell=CELL, view=view, corner=corner, mos=c["mos"],
                        res=c["res"], cap=c["cap"], temp=c["temp"], z0=cond.z0,
                        cell_netlist=cell_netlist.strip(), npts=NPTS, fstart=FSTART, fstop=FSTOP)


def measure(run: sim.Run, cond: Conditions) -> dict[str, float]:
    d = sim.read_wrdata(run.path("sparam.txt"))
    f = d["frequency"].real
    s = np.empty((len(f), 2, 2), complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = d["s_1_1"], d["s_1_2"], d["s_2_1"], d["s_2_2"]
    y = sim.s_to_y(s, cond.z0)
    zs = -1 / y[:, 1, 0]
    i5 = sim.index_at(f, F_SHUNT)
    w5 = 2 * np.pi * f[i5]
    out = {"c_pF": float(-1 / (2 * np.pi * f[0] * zs[0].imag)) * 1e12,
           "c_a_fF": float((y[i5, 0, 0] + y[i5, 1, 0]).imag / w5) * 1e15,
           "c_b_fF": float((y[i5, 1, 1] + y[i5, 0, 1]).imag / w5) * 1e15}
    for fg in cond.freqs_GHz:
        out[f"x_{fg:g}g"] = float(abs(zs[sim.index_at(f, fg * 1e9)]))
    return out


def run_corners(cell_netlist: str, root: Path, cond: Conditions, view: str = "schematic",
                corners=None) -> dict[str, dict]:
    corners = tuple(corners or cond.corners)
    jobs = [(deck(cell_netlist, c, cond, view), Path(root) / view / c) for c in corners]
    return {c: measure(r, cond) for c, r in zip(corners, sim.run_many(jobs))}
