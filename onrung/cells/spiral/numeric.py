"""Numerical inductance of a drawn spiral: partial self and mutual inductances of its straight runs.

This is the independent check of the lumped model's inductance (docs/spiral_model.md, "Numerical
inductance"). It uses nothing of the model's formula: it starts from the drawn polygons of
``geometry.spiral(p).segments`` and sums, over every ordered pair of straight runs, their partial
inductances (Ruehli, "Inductance calculations in a complex integrated circuit environment",
IBM J. Res. Dev. 16(5), 1972):

    L_loop = sum_i sum_j M_ij,      M_ii = partial self inductance of run i.

Each run becomes a rectangular bar:
  * axis direction: the run's current direction a -> b;
  * width: the polygon's extent across that direction;
  * length: polygon area / width (a mitred trapezoid becomes the rectangle of equal area,
    centred on the polygon's centroid);
  * thickness and height: from the layer (stack in ``model.STACK``).
Every bar is split into ``nw x nt`` (about square, see ``grid_for``) equal sub-bars carrying equal current (DC, uniform current),
each represented by the filament on its centre line.
  * mutual of two parallel filaments: Neumann's double integral in closed form
    (Grover, "Inductance Calculations", 1946, ch. 2; Paul, "Inductance: Loop and Partial", 2010,
    eq. 5.26): M = mu0/(4 pi) [G(b2-a1) - G(b2-b1) + G(a2-b1) - G(a2-a1)],
    G(z) = z asinh(z/d) - sqrt(z^2 + d^2);
  * mutual of two non-parallel filaments: Neumann's integral
    M = mu0/(4 pi) (u1.u2) int int dl1 dl2 / r, the inner integral along filament 2 in closed form
    (int dt / |P - Q(t)| = ln((|P-B| + (B-P).u2) / (|P-A| + (A-P).u2))) and the outer one by
    composite Gauss-Legendre quadrature, panels graded towards both ends (where runs meet);
  * perpendicular runs: u1.u2 = 0, M = 0 exactly;
  * the self term of a sub-bar: Grover's geometric-mean-distance formula, the mutual of two
    parallel filaments of length l at the GMD g = 0.2235 (w + t) of the rectangle
    (Grover ch. 3, eq. 3 / Rosa 1908): L = mu0 l/(2 pi) [asinh(l/g) - sqrt(1 + (g/l)^2) + g/l].
Vias (TopVia2 stacks, vertical, ~2.8 um) are not included: their current runs vertically and
their partial inductance is < 1 pH.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

MU0 = 4e-7 * np.pi
_K = MU0 / (4 * np.pi)      # 1e-7 H/m

#: filaments across the thickness; across the width as many as keep the sub-bars about square
#: (the sub-bar-to-sub-bar mutual is taken between centre filaments, which is accurate for
#: square sub-bars: on a square loop the result moved < 0.1 % from nt=3 to nt=6)
NT = 3
NW_MAX = 12


def grid_for(bar: "Bar", nt: int = NT) -> tuple[int, int]:
    nw = int(min(NW_MAX, max(1, round(bar.w / (bar.t / nt)))))
    return nw, nt


@dataclass(frozen=True)
class Bar:
    """A straight rectangular conductor: centre-line from ``p0`` to ``p1`` (3-D, metres),
    width ``w`` (in the plane, perpendicular to the axis) and thickness ``t`` (vertical), metres.
    ``p0``/``p1`` are on the bar's mid-height."""
    p0: tuple
    p1: tuple
    w: float
    t: float
    kind: str = ""
    layer: str = ""

    @property
    def length(self) -> float:
        return float(np.linalg.norm(np.subtract(self.p1, self.p0)))

    @property
    def u(self) -> np.ndarray:
        d = np.subtract(self.p1, self.p0)
        return d / np.linalg.norm(d)


def bar_from_polygon(poly, a, b, thickness_um: float, z_bottom_um: float,
                     kind: str = "", layer: str = "") -> Bar:
    """Rectangular bar equivalent of one drawn straight run (all inputs µm; Bar in metres).

    Direction from the centre-line a -> b; width = the polygon's extent across it;
    length = area / width, centred on the polygon's centroid."""
    P = np.asarray(poly, dtype=float)
    if P.ndim != 2 or P.shape[0] < 3 or not np.all(np.isfinite(P)):
        raise ValueError(f"bad polygon {poly!r}")
    u = np.subtract(b, a).astype(float)
    n_u = np.linalg.norm(u)
    if not n_u > 0:
        raise ValueError("zero-length centre line")
    u /= n_u
    nrm = np.array([-u[1], u[0]])
    x, y = P[:, 0], P[:, 1]
    xs, ys = np.roll(x, -1), np.roll(y, -1)
    cross = x * ys - xs * y
    area = 0.5 * cross.sum()
    if abs(area) < 1e-12:
        raise ValueError("zero-area polygon")
    cx = ((x + xs) * cross).sum() / (6 * area)
    cy = ((y + ys) * cross).sum() / (6 * area)
    area = abs(area)
    across = P @ nrm
    w = float(across.max() - across.min())
    length = area / w
    c = np.array([cx, cy])
    # centre across: middle of the extent (equals the centroid for the symmetric runs we draw)
    c = c + nrm * ((across.max() + across.min()) / 2 - c @ nrm)
    zc = z_bottom_um + thickness_um / 2
    p0 = np.r_[c - u * length / 2, zc] * 1e-6
    p1 = np.r_[c + u * length / 2, zc] * 1e-6
    return Bar(tuple(p0), tuple(p1), w * 1e-6, thickness_um * 1e-6, kind, layer)


def _filaments(bar: Bar, nw: int, nt: int):
    """Centre lines of the nw x nt sub-bars: arrays (n,3) of start and end points."""
    u = bar.u
    # in-plane normal (axis is horizontal for all our runs)
    nrm = np.array([-u[1], u[0], 0.0])
    nrm /= np.linalg.norm(nrm)
    zhat = np.array([0.0, 0.0, 1.0])
    ow = ((np.arange(nw) + 0.5) / nw - 0.5) * bar.w
    ot = ((np.arange(nt) + 0.5) / nt - 0.5) * bar.t
    off = (ow[:, None, None] * nrm + ot[None, :, None] * zhat).reshape(-1, 3)
    return np.asarray(bar.p0) + off, np.asarray(bar.p1) + off


def _G(z, d):
    return z * np.arcsinh(z / d) - np.sqrt(z * z + d * d)


def _mutual_parallel(A0, A1, B0, B1, u):
    """Neumann integral (without mu0/4pi and without the direction sign) for filaments on
    parallel lines with common unit direction u: A0->A1 and B0->B1 both along +u or -u."""
    a1 = A0 @ u
    b1 = A1 @ u
    a2 = B0 @ u
    b2 = B1 @ u
    lo1, hi1 = np.minimum(a1, b1), np.maximum(a1, b1)
    lo2, hi2 = np.minimum(a2, b2), np.maximum(a2, b2)
    dv = (B0 - A0) - np.outer((B0 - A0) @ u, u)
    d = np.linalg.norm(dv, axis=-1)
    scale = np.maximum(hi1 - lo1, hi2 - lo2)
    d = np.maximum(d, 1e-9 * scale)       # collinear filaments: the limit is finite
    return (_G(hi2 - lo1, d) - _G(hi2 - hi1, d) + _G(lo2 - hi1, d) - _G(lo2 - lo1, d))


# composite Gauss-Legendre panels on [0, 1], graded towards both ends
_EDGES = np.array([0.0, 0.002, 0.01, 0.04, 0.12, 0.3, 0.5, 0.7, 0.88, 0.96, 0.99, 0.998, 1.0])
_GX, _GW = np.polynomial.legendre.leggauss(8)


def _quad_nodes():
    lo, hi = _EDGES[:-1, None], _EDGES[1:, None]
    x = (lo + hi) / 2 + (hi - lo) / 2 * _GX[None, :]
    wt = (hi - lo) / 2 * _GW[None, :]
    return x.ravel(), wt.ravel()


_QX, _QW = _quad_nodes()


def _mutual_general(A0, A1, B0, B1):
    """Neumann integral int int dl1 dl2 / r (without mu0/4pi, without the dot product) for
    filament pairs (arrays (n,3)): inner integral in closed form, outer by quadrature."""
    L1 = np.linalg.norm(A1 - A0, axis=-1)
    L2 = np.linalg.norm(B1 - B0, axis=-1)
    u2 = (B1 - B0) / L2[:, None]
    P = A0[:, None, :] + (A1 - A0)[:, None, :] * _QX[None, :, None]        # (n,q,3)
    rA = B0[:, None, :] - P
    rB = B1[:, None, :] - P
    dA = np.linalg.norm(rA, axis=-1)
    dB = np.linalg.norm(rB, axis=-1)
    pa = np.einsum("nqk,nk->nq", rA, u2)
    pb = np.einsum("nqk,nk->nq", rB, u2)
    # ln((dB + pb)/(dA + pa)); use the symmetric form when the point lies "behind" to avoid
    # cancellation: dA + pa = (dA^2 - pa^2)/(dA - pa)
    num = np.where(pb >= 0, dB + pb, (dB * dB - pb * pb) / np.maximum(dB - pb, 1e-300))
    den = np.where(pa >= 0, dA + pa, (dA * dA - pa * pa) / np.maximum(dA - pa, 1e-300))
    inner = np.log(np.maximum(num, 1e-300) / np.maximum(den, 1e-300))
    return (inner * _QW[None, :]).sum(axis=1) * L1


def _self_gmd(length, w, t):
    g = 0.2235 * (w + t)
    return 2 * _K * length * (np.arcsinh(length / g) - np.sqrt(1 + (g / length) ** 2) + g / length)


#: bars further apart (closest approach of their centre lines) than FAR x their largest
#: cross-section dimension are taken as single centre filaments (far field; the filament
#: average equals the centre value to O((size/distance)^2), < 0.1 % at FAR = 8)
FAR = 8.0


def _closest(b1: Bar, b2: Bar, n: int = 33) -> float:
    s = np.linspace(0, 1, n)[:, None]
    P = np.asarray(b1.p0) + (np.asarray(b1.p1) - np.asarray(b1.p0)) * s
    Q = np.asarray(b2.p0) + (np.asarray(b2.p1) - np.asarray(b2.p0)) * s
    return float(np.min(np.linalg.norm(P[:, None, :] - Q[None, :, :], axis=-1)))


def _pairs(na: int, nb: int):
    ii, jj = np.meshgrid(np.arange(na), np.arange(nb), indexing="ij")
    return ii.ravel(), jj.ravel()


def partial_matrix(bars: list[Bar], nw: int | None = None, nt: int = NT) -> np.ndarray:
    """Partial inductance matrix (H) of the bars; current in each bar along p0 -> p1.

    ``nw=None``: filaments across the width per ``grid_for`` (about square sub-bars)."""
    n = len(bars)
    M = np.zeros((n, n))
    grids = [(nw, nt) if nw else grid_for(b, nt) for b in bars]
    fil = [_filaments(b, *g) for b, g in zip(bars, grids)]
    for i in range(n):
        A0, A1 = fil[i]
        ui = bars[i].u
        nfi = len(A0)
        # self: sub-bar GMD self terms on the diagonal, exact parallel mutuals off it
        ii, jj = _pairs(nfi, nfi)
        off = ii != jj
        m = _mutual_parallel(A0[ii[off]], A1[ii[off]], A0[jj[off]], A1[jj[off]], ui).sum()
        gw, gt = grids[i]
        m = _K * m + nfi * _self_gmd(bars[i].length, bars[i].w / gw, bars[i].t / gt)
        M[i, i] = m / nfi ** 2
        for j in range(i + 1, n):
            uj = bars[j].u
            dot = float(ui @ uj)
            if abs(dot) < 1e-12:
                continue
            size = max(bars[i].w, bars[i].t, bars[j].w, bars[j].t)
            if _closest(bars[i], bars[j]) > FAR * size:
                A0, A1 = np.asarray(bars[i].p0)[None], np.asarray(bars[i].p1)[None]
                B0, B1 = np.asarray(bars[j].p0)[None], np.asarray(bars[j].p1)[None]
            else:
                A0, A1 = fil[i]
                B0, B1 = fil[j]
            nfa = len(A0)
            ii, jj = _pairs(nfa, len(B0))
            if abs(abs(dot) - 1) < 1e-12:
                v = _mutual_parallel(A0[ii], A1[ii], B0[jj], B1[jj], ui).sum()
            else:
                v = _mutual_general(A0[ii], A1[ii], B0[jj], B1[jj]).sum()
            M[i, j] = M[j, i] = _K * dot * v / (nfa * len(B0))
    return M


def loop_inductance(bars: list[Bar], nw: int | None = None, nt: int = NT) -> float:
    """Inductance (H) of the series path through all bars (sum of the partial matrix)."""
    return float(partial_matrix(bars, nw, nt).sum())


def bars_of(geom, kinds=("lead", "winding", "crossover", "crossunder")) -> list[Bar]:
    """Bars of the drawn runs of ``geom`` (a ``geometry.Geometry``), in path order.
    Thickness and height per layer from the stack (``model.STACK``: ITF thicknesses)."""
    from onrung.cells.spiral.model import STACK
    out = []
    for sg in geom.segments:
        if sg.kind not in kinds:
            continue
        st = STACK[sg.layer]
        out.append(bar_from_polygon(sg.poly, sg.a, sg.b, st["t"], st["z"], sg.kind, sg.layer))
    return out


def numeric_L(p, with_leads: bool = True) -> float:
    """Numerical DC inductance (H) of spiral ``p`` (SpiralParams) from its drawn polygons.
    Leads are included (as in the model) unless ``with_leads`` is False."""
    from onrung.cells.spiral.geometry import spiral
    kinds = ("lead", "winding", "crossover", "crossunder") if with_leads else \
        ("winding", "crossover", "crossunder")
    L = loop_inductance(bars_of(spiral(p), kinds))
    if not (np.isfinite(L) and L > 0):
        raise ValueError(f"numerical inductance of {p.cell_name} is {L}")
    return L
