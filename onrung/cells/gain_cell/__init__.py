"""Cascode gain cell: parameters and schematic (simulation + LVS netlists).

Circuit (one source of truth for both netlists and the layout generator):

    out ──┤ M2 (common gate, gate = vcas)
          │
         mid
          │
    in ───┤ M1 (common source)
          │
    src   (port for the series source inductor; a later issue adds it)

Both devices are sg13_lv_nmos, L = 0.13 um, each split into ``n_inst``
parallel instances (the RF model's gate resistance is ~42 ohm per instance
whatever ng is; m parallel instances divide it).  Bulk of every device goes
to ``sub``, the net of the p+ guard ring around the cell.
"""
from __future__ import annotations

from dataclasses import dataclass, asdict, replace

from pathlib import Path

from onrung import jinja

TEMPLATES = Path(__file__).with_name("templates")

#: pin order of the cell subcircuit (simulation, LVS and layout labels)
PINS = ("in", "out", "vcas", "src", "sub")
CELL = "gain_cell"


@dataclass(frozen=True)
class GainCellParams:
    """Sizes of the cascode gain cell.  Widths are totals per device (um)."""

    w_cs: float = 120.0   # common-source (gain) device, total width
    w_cg: float = 96.0    # common-gate (cascode) device: 4/5 of w_cs keeps Cout (extracted) under its ceiling
    l: float = 0.13       # channel length, um
    n_inst: int = 6       # parallel instances per device
    ng: int = 4           # gate fingers per instance

    def __post_init__(self):
        if self.l < 0.13:
            raise ValueError(f"l={self.l} um is below the kit minimum 0.13 um")
        for name in ("w_cs", "w_cg"):
            w = getattr(self, name)
            if w <= 0:
                raise ValueError(f"{name}={w} um must be positive")
            wf = w / (self.n_inst * self.ng)
            if wf < 0.15:
                raise ValueError(f"{name}={w} um gives a finger width {wf:.3f} um < 0.15 um")
        if self.n_inst < 1 or self.ng < 1:
            raise ValueError("n_inst and ng must be >= 1")

    # --- derived ---
    def w_inst(self, which: str) -> float:
        """Total width of one instance of device ``which`` ('cs' or 'cg')."""
        return round(getattr(self, f"w_{which}") / self.n_inst, 4)

    def w_finger(self, which: str) -> float:
        return round(self.w_inst(which) / self.ng, 4)

    def as_dict(self) -> dict:
        d = asdict(self)
        d.update(
            w_inst_cs=self.w_inst("cs"), w_inst_cg=self.w_inst("cg"),
            w_finger_cs=self.w_finger("cs"), w_finger_cg=self.w_finger("cg"),
        )
        return d

    def with_(self, **kw) -> "GainCellParams":
        return replace(self, **kw)


def spice_subckt(p: GainCellParams, rfmode: bool = True) -> str:
    """Simulation subcircuit (kit X-calls, RF mode)."""
    return jinja.render(TEMPLATES, "gain_cell.spice.j2", p=p.as_dict(), pins=PINS, cell=CELL,
                            rfmode=rfmode)


def cdl_subckt(p: GainCellParams, swap: tuple[str, str] | None = None) -> str:
    """LVS netlist (CDL letters) from the same parameters.

    ``swap``: two net names exchanged on the devices (a planted schematic fault:
    same topology, pins on the wrong nets); the header keeps its pin names."""
    nets = {n: n for n in PINS + ("mid",)}
    if swap:
        a, b = swap
        if a not in nets or b not in nets:
            raise ValueError(f"swap {swap}: nets are {sorted(nets)}")
        nets[a], nets[b] = b, a
    return jinja.render(TEMPLATES, "gain_cell.cdl.j2", p=p.as_dict(), pins=PINS, cell=CELL, n=nets)
