"""Series model of a route (a straight metal run): partial self inductance, DC resistance and the
skin effect, and its ngspice subcircuit.  docs/route.md has the derivation and the numbers.

Circuit (a and b are the run's two ends)::

    a o--[Rdc]--[R1||L1]--...--[Rk||Lk]--[Ls]--o b

* L_dc = Ls + sum Lk is the partial self inductance of the straight rectangular bar
  (``spiral.model.bar_self_L``: Grover 1946 / Rosa 1908, geometric mean distance
  g = 0.2235 (w + t) of the w x t rectangle):
  L = mu0 l / (2 pi) [asinh(l/g) - sqrt(1 + (g/l)²) + g/l].
* Rdc = R_sheet x length / width (sheet resistance and thickness from the kit's ITF, via
  ``spiral.model.STACK`` for TopMetal2 / TopMetal1; Metal5 below).
* skin effect exactly as the spiral model does it (``spiral.model.skin_factor``:
  R/Rdc = (1 + (f/f_delta)²)^(1/4), realised as the R||L ladder by ``fit_ladder`` over the same
  band and corners), so a route's R(f) and a spiral run's R(f) of the same cross-section agree.

Neglected (stated, docs/route.md): the run's mutual inductance with every other run (other
routes, spirals, the gain cells' wiring — ``magnetic.py`` computes it where asked); the return
path (this is a *partial* inductance: the loop inductance of the line follows only when all
partials of the loop, the return included, are summed); the capacitance (Magic extracts it, so
the subcircuit has none); current crowding at the run's ends and bends; proximity effect;
substrate eddy currents.
"""
from __future__ import annotations

import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from onrung.cells.route.params import RouteError, RouteParams
from onrung.cells.spiral import model as SM

MODEL_VERSION = "onrung-route-model 1.0"

#: the bar formula's domain: length >= MIN_ASPECT x max(width, thickness).  There it is within
#: -2.7 % of the converged filament solution (docs/route.md, "Inductance"); shorter runs are
#: junctions more than bars (their current spreads in two dimensions) and are refused.
MIN_ASPECT = 2.0

#: thickness t (µm), sheet resistance (ohm/sq), bottom height above silicon z (µm) per layer.
#: TopMetal2, TopMetal1: the spiral model's stack (ITF CONDUCTOR lines; docs/spiral_model.md).
#: Metal5: $PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf
#: "CONDUCTOR Metal5 {THICKNESS=0.490 … RPSQ=0.088}"; bottom height = the dielectrics below it
#: (ox4 1.03 + ox3 1.03 + ox2 1.03 + ox1 0.92 + dummyOx 0.64 + nitride 0.04 + fox 0.4 = 5.09,
#: the convention of the spiral stack: TopMetal1's 6.43 minus ox5 1.34).
STACK = {
    "TopMetal2": dict(t=SM.STACK["TopMetal2"]["t"], rsh=SM.STACK["TopMetal2"]["rsh"],
                      z=SM.STACK["TopMetal2"]["z"]),
    "TopMetal1": dict(t=SM.STACK["TopMetal1"]["t"], rsh=SM.STACK["TopMetal1"]["rsh"],
                      z=SM.STACK["TopMetal1"]["z"]),
    "Metal5": dict(t=0.49, rsh=0.088, z=5.09),
}


def stack(layer: str) -> dict:
    try:
        return STACK[layer]
    except KeyError:
        raise RouteError(f"layer {layer!r} is not in the route stack {sorted(STACK)}") from None


@dataclass
class RouteModel:
    """Element values (SI units) of the series two-port a-b (see the module docstring)."""
    name: str
    L_dc: float                    # DC (uniform-current) partial self inductance = Ls + sum Lk (H)
    Ls: float                      # inductance outside the ladder (H)
    Rdc: float                     # DC resistance (ohm)
    Rk: list = field(default_factory=list)
    Lk: list = field(default_factory=list)
    info: dict = field(default_factory=dict)

    def as_dict(self) -> dict:
        return asdict(self)

    def z(self, f):
        """Series impedance a-b (ohm) at f (Hz): Rdc + sum (R_k || jw L_k) + jw Ls."""
        jw = 1j * 2 * math.pi * np.asarray(f, dtype=float)
        z = self.Rdc + jw * self.Ls
        for r, l in zip(self.Rk, self.Lk):
            z = z + (r * jw * l) / (r + jw * l)
        return z

    def r(self, f):
        """R(f) = Re Z (ohm)."""
        return np.real(self.z(f))

    def l(self, f):
        """L(f) = Im Z / omega (H)."""
        return np.imag(self.z(f)) / (2 * math.pi * np.asarray(f, dtype=float))

    def scaled(self, kL: float = 1.0, kR: float = 1.0) -> "RouteModel":
        """Every inductance x kL and every resistance x kR (planted faults in the tests)."""
        return RouteModel(self.name, self.L_dc * kL, self.Ls * kL, self.Rdc * kR,
                          [x * kR for x in self.Rk], [x * kL for x in self.Lk], dict(self.info))


def formula_L(p: RouteParams) -> float:
    """Closed-form DC partial self inductance (H) of the bar (Grover / Rosa, GMD)."""
    return SM.bar_self_L(p.length, p.width, stack(p.layer)["t"])


def drawn_R(p: RouteParams) -> float:
    """DC resistance (ohm) = sheet resistance x length / width."""
    return stack(p.layer)["rsh"] * p.length / p.width


def target_R(p: RouteParams, f):
    """R(f) the ladder is fitted to: Rdc x spiral.model.skin_factor (ohm)."""
    st = stack(p.layer)
    rho = st["rsh"] * st["t"] * 1e-6
    return drawn_R(p) * SM.skin_factor(p.width, st["t"], rho, f)


def _build(p: RouteParams) -> RouteModel:
    if not isinstance(p, RouteParams):
        raise TypeError("model() takes a RouteParams")
    lmin = MIN_ASPECT * max(p.width, stack(p.layer)["t"])
    if p.length < lmin - 1e-9:
        raise RouteError(f"{p.cell_name}: length {p.length} µm is below {MIN_ASPECT:g} x "
                         f"max(width, thickness) = {lmin:g} µm, outside the bar formula's domain "
                         f"(a run that short is a junction: merge it into a neighbouring run)")
    L = formula_L(p)
    rdc = drawn_R(p)
    f = np.logspace(math.log10(SM.FIT_BAND[0]), math.log10(SM.FIT_BAND[1]), 160)
    r_t = target_R(p, f)
    rk, lk = SM.fit_ladder(f, r_t, rdc)
    ls = L - float(np.sum(lk))
    vals = [L, rdc, ls, *rk, *lk]
    if not all(math.isfinite(v) for v in vals):
        raise RouteError(f"{p.cell_name}: non-finite element value")
    if not ls > 0:
        raise RouteError(f"{p.cell_name}: the skin-effect ladder's inductance {np.sum(lk):.3e} H "
                         f"exceeds the bar's {L:.3e} H (run too short for the bar formula)")
    m = RouteModel(p.cell_name, L, ls, rdc, [float(x) for x in rk], [float(x) for x in lk])
    err = float(np.max(np.abs(m.r(f) / r_t - 1)))
    m.info = dict(model=MODEL_VERSION, length_um=p.length, width_um=p.width, layer=p.layer,
                  t_um=stack(p.layer)["t"], rsh=stack(p.layer)["rsh"],
                  f_delta_Hz=SM.skin_corner(p.width, stack(p.layer)["t"],
                                            stack(p.layer)["rsh"] * stack(p.layer)["t"] * 1e-6),
                  ladder_fit_max_rel_err=err)
    return m


_CACHE: dict = {}


def model(p: RouteParams) -> RouteModel:
    """The series model of route ``p`` (computed once per parameter set; a fresh copy each call)."""
    if p not in _CACHE:
        _CACHE[p] = _build(p)
    m = _CACHE[p]
    return RouteModel(m.name, m.L_dc, m.Ls, m.Rdc, list(m.Rk), list(m.Lk), dict(m.info))


# --- SPICE view ------------------------------------------------------------------------------
def _v(x: float) -> str:
    if not math.isfinite(x):
        raise RouteError(f"non-finite element value {x}")
    return f"{x:.12g}"


def spice_subckt(p: RouteParams, m: RouteModel | None = None) -> str:
    """ngspice subcircuit ``.subckt <cell_name> a b``: series R(f) ladder + L, no shunt C."""
    m = m or model(p)
    out = [f"* Onrung route {p.cell_name}: {p.layer} run {p.length:g} um x {p.width:g} um "
           f"({MODEL_VERSION}, docs/route.md)",
           f"* L_dc={m.L_dc * 1e12:.6f} pH (= Ls + sum Lk, partial self L of the bar)  "
           f"R_dc={m.Rdc:.9f} ohm; skin effect: R||L ladder; no C (Magic extracts it)",
           f".subckt {p.cell_name} a b",
           f"Rdc a n0 {_v(m.Rdc)}"]
    node = "n0"
    for k, (r, l) in enumerate(zip(m.Rk, m.Lk), start=1):
        out.append(f"Rk{k} {node} n{k} {_v(r)}")
        out.append(f"Lk{k} {node} n{k} {_v(l)}")
        node = f"n{k}"
    out.append(f"Ls {node} b {_v(m.Ls)}")
    out.append(f".ends {p.cell_name}")
    return "\n".join(out) + "\n"


def ac_bench(p: RouteParams, fstart: float = 1e8, fstop: float = 1e11, per_decade: int = 3,
             subckt: str | None = None) -> str:
    """ngspice deck: 1 A AC into port a, b grounded; V(a) = Z(a-b) written to z.txt."""
    vals = np.asarray([fstart, fstop, per_decade], dtype=float)
    if not (np.all(np.isfinite(vals)) and 0 < fstart < fstop and per_decade >= 1):
        raise ValueError(f"bad sweep {fstart}, {fstop}, {per_decade}")
    sub = subckt if subckt is not None else spice_subckt(p)
    return "\n".join([
        f"* Onrung route {p.cell_name}: AC impedance bench of the subcircuit",
        sub,
        f"X1 a 0 {p.cell_name}",
        "I1 0 a dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "option numdgt=12",
        f"ac dec {int(per_decade)} {fstart:.12g} {fstop:.12g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "wrdata z.txt v(a)",
        ".endc",
        ".end",
        ""])


def ngspice_z(p: RouteParams, run_dir, fstart: float = 1e8, fstop: float = 1e11,
              per_decade: int = 3, subckt: str | None = None):
    """Run ``ac_bench`` in ngspice (one thread, run folder ``run_dir``); returns (f, Z)."""
    from onrung.sim import read_wrdata, run_ngspice
    run = run_ngspice(ac_bench(p, fstart, fstop, per_decade, subckt), Path(run_dir),
                      name="route_ac.cir")
    d = read_wrdata(run.path("z.txt"))
    names = list(d)
    f = d[names[0]].real
    return f, np.asarray(d[names[1]], dtype=complex)
