"""Gain cell bench: operating point and Y/S parameters -> Id, gm, Cin, Cout.

Figures (CACE-like names used by the spec table):
  id    drain current of the cell, mA (current through the src pin)
  gm    Re(Y21) at 100 MHz, mS (effective transconductance of the cascode)
  cin   Im(Y11)/omega at 5 GHz, fF (what the gate line sees)
  cout  Im(Y22)/omega at 5 GHz, fF (what the drain line sees)

The cell is biased as the amplifier biases it: a current mirror (a replica
1/ratio the width of the gain device fed by Iref = Id/ratio), so corners move
gm and Id the way they will in the amplifier, not the way a fixed gate voltage
would.  The replica, Iref, the bias tees, DC blocks and ports are bench-only.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, asdict
from pathlib import Path

import numpy as np

from onrung import sim, templates
from onrung.cells.gain_cell import GainCellParams

F_GM = 0.1e9     # Hz, where gm is read
F_CAP = 5.0e9    # Hz, where Cin and Cout are read
SWEEP = dict(npts=200, fstart=0.1e9, fstop=20e9)   # 100 MHz steps


@dataclass(frozen=True)
class Bias:
    vdd: float = 1.2          # V, the amplifier's supply
    vcas: float = 1.2         # V, cascode gate
    id_target: float = 9e-3   # A, drain current the mirror sets (nominal)
    ratio: int = 12           # gain device width / replica width
    ng_ref: int = 2
    l: float = 0.13

    def ctx(self, p: GainCellParams) -> dict:
        d = asdict(self)
        d["w_ref"] = round(p.w_cs / self.ratio, 4)
        d["iref"] = f"{self.id_target / self.ratio:.6g}"
        return d


def deck(p: GainCellParams, cell_netlist: str, corner: str = "tt", view: str = "schematic",
         seed: int | None = None, bias: Bias = Bias()) -> str:
    c = sim.CORNERS[corner]
    mos = c["mos"] + ("_mismatch" if seed is not None else "")
    return templates.render("gain_cell_ys.bench.j2", view=view, corner=corner, seed=seed,
                            mos=mos, res=c["res"], cap=c["cap"], temp=c["temp"],
                            cell_netlist=cell_netlist.strip(), b=bias.ctx(p), **SWEEP)


def _printed(out: str, name: str) -> float:
    m = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", out, re.M)
    if not m:
        raise sim.SimError(f"bench printed no {name}")
    return float(m.group(1))


def measure(run: sim.Run) -> dict[str, float]:
    d = sim.read_wrdata(run.path("sparam.txt"))
    f = d["frequency"]
    s = np.empty((len(f), 2, 2), complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = d["s_1_1"], d["s_1_2"], d["s_2_1"], d["s_2_2"]
    y = sim.s_to_y(s)
    i_gm = int(np.argmin(abs(f - F_GM)))
    i_c = int(np.argmin(abs(f - F_CAP)))
    w = 2 * np.pi * f[i_c]
    return {
        "id": _printed(run.stdout, "id_a") * 1e3,
        "vg": _printed(run.stdout, "vg_v"),
        "gm": float(y[i_gm, 1, 0].real) * 1e3,
        "cin": float(y[i_c, 0, 0].imag / w) * 1e15,
        "cout": float(y[i_c, 1, 1].imag / w) * 1e15,
    }


def run_corners(p: GainCellParams, cell_netlist: str, root: Path, view: str = "schematic",
                corners=tuple(sim.CORNERS), bias: Bias = Bias()) -> dict[str, dict]:
    """Run the bench at each corner in parallel; one run folder per corner."""
    jobs = [(deck(p, cell_netlist, c, view, bias=bias), Path(root) / view / c) for c in corners]
    return {c: measure(r) for c, r in zip(corners, sim.run_many(jobs))}


def run_mc(p: GainCellParams, cell_netlist: str, root: Path, n: int = 10, seed0: int = 1,
           view: str = "schematic", bias: Bias = Bias()) -> list[dict]:
    """Fixed-seed mismatch Monte Carlo at tt: n samples, seeds seed0..seed0+n-1."""
    jobs = [(deck(p, cell_netlist, "tt", view, seed=seed0 + i, bias=bias),
             Path(root) / view / f"mc{seed0 + i:03d}") for i in range(n)]
    return [measure(r) | {"seed": seed0 + i} for i, r in enumerate(sim.run_many(jobs))]
