"""Termination bench: DC resistance, the impedance the line sees, and the AC ground's C.

Figures (CACE-like names used by the spec table; the table's rows say which are gated):
  r_ohm      DC resistance line -> ac (ac held at 0 V), ohm
  r_dev      r_ohm / r_nominal - 1, %
  z_dev_<f>g |Z(f)| / r_nominal - 1 at each frequency of the block's rows, %
  ph_<f>g    phase of Z(f), degrees (negative: capacitive)
  z_<f>g     |Z(f)|, ohm (printed)
  c_pF       capacitance of the AC ground (ac -> sub, line open) at the sweep's first point

Z(f) is what the line sees with the ac pin open: the drain line's reverse end as built,
the gate line's end with the bias feed's ~1 kohm isolation resistor neglected (it adds
in parallel to the MIM; docs/termination.md).  Conditions come from the spec table
(block ``term_gate`` / ``term_drain``), every result records them.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from onrung import jinja, sim, spec as spec_mod
from onrung.cells.termination import TEMPLATES, TerminationParams

NPTS, FSTART, FSTOP = 200, 0.1e9, 20e9     # 100 MHz steps: 2 and 14 GHz are points
VTEST = 0.1                                 # V across the resistor for the DC figure
BLOCKS = ("term_gate", "term_drain")


@dataclass(frozen=True)
class Conditions:
    block: str
    r_ohm: float
    f_lo_GHz: float
    z0: float
    freqs_GHz: tuple          # frequencies of the block's rows
    corners: tuple
    corner_defs: dict

    @classmethod
    def from_spec(cls, block: str, s: spec_mod.Spec | None = None) -> "Conditions":
        s = s or spec_mod.load()
        if block not in BLOCKS:
            raise ValueError(f"unknown termination block {block!r}; known: {', '.join(BLOCKS)}")
        c = s.block_conditions(block)
        freqs = sorted({float(r.conditions["f_GHz"]) for r in s.block_rows(block)
                        if "f_GHz" in r.conditions})
        return cls(block=block, r_ohm=float(c["r_ohm"]), f_lo_GHz=float(c["f_lo_GHz"]),
                   z0=float(c["z0_ohm"]), freqs_GHz=tuple(freqs), corners=tuple(c["corners"]),
                   corner_defs=s.corners())

    def params(self) -> TerminationParams:
        return TerminationParams(self.r_ohm, f_lo_GHz=self.f_lo_GHz)

    def record(self, corner: str) -> dict:
        rec = {"corner": dict(self.corner_defs[corner]), "r_ohm": self.r_ohm,
               "f_lo_GHz": self.f_lo_GHz, "z0_ohm": self.z0}
        for f in self.freqs_GHz:
            for fig in ("z_dev", "ph"):
                rec[f"f_{fig}_{f:g}g_GHz"] = f
        return rec


def deck(p: TerminationParams, cell_netlist: str, corner: str, cond: Conditions,
         view: str = "schematic", seed: int | None = None) -> str:
    c = cond.corner_defs[corner]
    return jinja.render(TEMPLATES, "bench.j2", cell=p.cell, view=view, corner=corner, seed=seed,
                        mos=c["mos"], res=c["res"] + ("_mismatch" if seed is not None else ""),
                        cap=c["cap"], temp=c["temp"], cell_netlist=cell_netlist.strip(),
                        vtest=VTEST, z0=cond.z0, npts=NPTS, fstart=FSTART, fstop=FSTOP)


def measure(run: sim.Run, cond: Conditions) -> dict[str, float]:
    m = re.search(r"^\s*idc_a\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)
    if not m:
        raise sim.SimError("bench printed no idc_a")
    r = VTEST / float(m.group(1))
    d = sim.read_wrdata(run.path("sparam.txt"))
    f = d["frequency"].real
    z = cond.z0 * (1 + d["s_1_1"]) / (1 - d["s_1_1"])
    zc = cond.z0 * (1 + d["s_2_2"]) / (1 - d["s_2_2"])
    out = {"r_ohm": r, "r_dev": (r / cond.r_ohm - 1) * 100,
           "c_pF": float(-1 / (2 * np.pi * f[0] * zc[0].imag)) * 1e12}
    for fg in cond.freqs_GHz:
        i = sim.index_at(f, fg * 1e9)
        out[f"z_{fg:g}g"] = float(abs(z[i]))
        out[f"z_dev_{fg:g}g"] = (float(abs(z[i])) / cond.r_ohm - 1) * 100
        out[f"ph_{fg:g}g"] = float(np.degrees(np.angle(z[i])))
    return out


def run_corners(cell_netlist: str, root: Path, cond: Conditions, view: str = "schematic",
                corners=None) -> dict[str, dict]:
    """The bench at each corner, in parallel; one run folder per corner."""
    p = cond.params()
    corners = tuple(corners or cond.corners)
    jobs = [(deck(p, cell_netlist, c, cond, view), Path(root) / view / c) for c in corners]
    return {c: measure(r, cond) for c, r in zip(corners, sim.run_many(jobs))}
