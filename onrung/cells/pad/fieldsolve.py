"""2-D electrostatics of TopMetal2 strips over the kit's layered stack: the pads' edge (fringe)
capacitance, and the S-G coupling the SPICE view uses.

Magic's TopMetal2 perimeter coefficient (31.175 aF/µm) and the Sakurai–Tamaru fringe in one
homogeneous oxide (37.9 aF/µm) differ by ~20 %, and for the S-G coupling at a 40 µm gap Magic's
sidewall model (once its halo reaches) and Sakurai–Tamaru's coupling formula differ by 2.5x;
this solves Laplace's equation across long TopMetal2 strips over the substrate with the kit's
layered stack (sg13g2_typ.itf: the oxides, nitrides, the Trench layer, and air above the top
nitride) to see what the stack supports (docs/pad.md, "Capacitance").

Method: finite volumes on a rectilinear grid (grid lines on every dielectric interface and on
the strip's edges, graded spacing), half domain (symmetry plane through the strip's centre,
zero flux there, on the far side wall and on the top of the air box, 300 µm away), substrate
at 0 V, the strip at 1 V; C per unit length = sum over grid faces of G (dV)^2 (the field energy), times 2.
``edge_fringe(w)`` returns C' and the fringe of one edge, C'/2 - c_area w / 2, with c_area the
stack's parallel-plate value eps0 / sum(t_i / epsr_i).
"""
from __future__ import annotations

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.linalg import spsolve

EPS0 = 8.8541878128e-12

#: sg13g2_typ.itf, substrate upward: (name, thickness µm, epsr); TopMetal2 sits in oxTopMetal2
ITF_BELOW_TM2 = (("Trench", 0.400, 8.85), ("fox", 0.400, 3.95), ("nitride", 0.040, 6.5),
                 ("dummyOx", 0.640, 4.1), ("ox1", 0.920, 4.1), ("ox2", 1.030, 4.1),
                 ("ox3", 1.030, 4.1), ("ox4", 1.030, 4.1), ("ox5", 1.340, 4.1),
                 ("oxTopMetal1", 4.800, 4.1))
ITF_TM2 = ("oxTopMetal2", 3.0, 4.1)          # 2 x 1.5 µm, TopMetal2 3.0 µm inside
ITF_ABOVE = (("nitTop", 0.400, 6.6),)
AIR_EPS = 1.0


def stack(kind: str = "itf"):
    """Layers (y0, y1, epsr) from the substrate up, TopMetal2 bottom and top.

    kind "itf": the kit stack as in the itf; "homogeneous": epsr 4.1 everywhere up to the top
    of the domain, TopMetal2 bottom at 11.23 µm (the formula's assumptions)."""
    if kind == "homogeneous":
        return [(0.0, 1e9, 4.1)], 11.23, 14.23
    out, y = [], 0.0
    for _, t, e in ITF_BELOW_TM2:
        out.append((y, y + t, e))
        y += t
    yb = y
    out.append((y, y + ITF_TM2[1], ITF_TM2[2]))
    y += ITF_TM2[1]
    yt = y
    for _, t, e in ITF_ABOVE:
        out.append((y, y + t, e))
        y += t
    out.append((y, 1e9, AIR_EPS))
    return out, yb, yt


def _graded(a: float, b: float, h0: float, growth: float, hmax: float, fine_at=()) -> list[float]:
    """Points from a to b, spacing h0 near the points in ``fine_at`` (and a, b), growing by
    ``growth`` away from them, at most hmax."""
    pts = [a]
    x = a
    anchors = sorted(set([a, b, *fine_at]))
    while x < b - 1e-12:
        d = min(abs(x - f) for f in anchors)
        h = max(h0, min(hmax, h0 + (growth - 1) * d))
        nxt = [f for f in anchors if f > x + 1e-12]
        x = min(x + h, nxt[0]) if nxt else b
        pts.append(x)
    return pts


def _grid(xfine, layers, yb, yt, h0, xmax, top, hmax):
    ys_int = sorted({y0 for y0, _, _ in layers} | {y1 for _, y1, _ in layers if y1 < top}
                    | {yb, yt, top})
    ys: list[float] = [0.0]
    for a, b in zip(ys_int[:-1], ys_int[1:]):
        seg = _graded(a, b, h0, 1.25, hmax, fine_at=(yb, yt))
        ys += seg[1:]
    xs = _graded(0.0, xmax, h0, 1.25, hmax, fine_at=tuple(xfine))
    return np.array(xs), np.array(ys)


def _solve(strips, kind, h0, side, air, hmax):
    """Field energies (aF/µm, whole cross-section) of the half-domain problem.

    ``strips``: [(x0, x1)] TopMetal2 strips in the half domain x >= 0 (the first one starts at
    0: the symmetry plane runs through it).  Returns a function V -> energy for a tuple of
    strip potentials (all strips of the cross-section at those potentials, mirrored)."""
    layers, yb, yt = stack(kind)
    top = yt + air
    xmax = strips[-1][1] + side
    xfine = [x for st in strips for x in st if x > 0]
    xs, ys = _grid(xfine, layers, yb, yt, h0, xmax, top, hmax)
    nx, ny = len(xs), len(ys)

    def eps_between(y0, y1):
        ym = (y0 + y1) / 2
        for a, b, e in layers:
            if a <= ym < b:
                return e
        return layers[-1][2]
    eseg = np.array([eps_between(ys[j], ys[j + 1]) for j in range(ny - 1)])
    idx = np.arange(nx * ny).reshape(nx, ny)
    ysel = (ys >= yb - 1e-9) & (ys <= yt + 1e-9)
    owner = np.full((nx, ny), -1)
    for k, (x0, x1) in enumerate(strips):
        owner[np.ix_((xs >= x0 - 1e-9) & (xs <= x1 + 1e-9), ysel)] = k
    fixed = owner >= 0
    fixed[:, 0] = True                   # substrate; the top and the far side: zero flux
    rows, cols, vals = [], [], []
    dx = np.diff(xs)
    for j in range(ny):
        lo = (ys[j] - ys[j - 1]) / 2 * eseg[j - 1] if j > 0 else 0.0
        hi = (ys[j + 1] - ys[j]) / 2 * eseg[j] if j < ny - 1 else 0.0
        rows.append(idx[:-1, j]); cols.append(idx[1:, j]); vals.append((lo + hi) / dx)
    dxd = np.empty(nx)
    dxd[1:-1] = (xs[2:] - xs[:-2]) / 2
    dxd[0] = (xs[1] - xs[0]) / 2
    dxd[-1] = (xs[-1] - xs[-2]) / 2
    for j in range(ny - 1):
        rows.append(idx[:, j]); cols.append(idx[:, j + 1])
        vals.append(eseg[j] * dxd / (ys[j + 1] - ys[j]))
    r = np.concatenate(rows); c = np.concatenate(cols); v = np.concatenate(vals)
    n = nx * ny
    diag = np.bincount(r, v, n) + np.bincount(c, v, n)
    A = coo_matrix((np.concatenate([-v, -v, diag]), (np.concatenate([r, c, np.arange(n)]),
                                                      np.concatenate([c, r, np.arange(n)]))),
                   shape=(n, n)).tocsr()
    free = ~fixed.ravel()
    Aff = A[free][:, free].tocsc()
    Afx = A[free][:, ~free]
    own = owner.ravel()

    def energy(pots) -> float:
        vf = np.zeros(n)
        for k, pv in enumerate(pots):
            vf[own == k] = pv
        sol = vf.copy()
        sol[free] = spsolve(Aff, -Afx @ vf[~free])
        e = float(np.sum(v * (sol[r] - sol[c]) ** 2))     # half domain, / eps0
        return 2 * e * EPS0 * 1e18 * 1e-6                  # whole cross-section, aF/µm
    return energy


def strip_capacitance(w: float, kind: str = "itf", h0: float = 0.1, side: float = 300.0,
                      air: float = 300.0, hmax: float = 2.0) -> float:
    """C per unit length (aF/µm) of a TopMetal2 strip of width ``w`` (µm) over the substrate."""
    return _solve([(0.0, w / 2)], kind, h0, side, air, hmax)((1.0,))


def gsg_capacitance(w: float, pitch: float, kind: str = "itf", h0: float = 0.1,
                    side: float = 300.0, air: float = 300.0, hmax: float = 2.0) -> dict:
    """Per unit length (aF/µm) of three strips G-S-G (width w, centre pitch): S to substrate,
    S to the two G strips together, and S's total (energy method: E(S=1) = C_SS,
    E(G=1) = C_GG, E(S=G=1) = C_SS + C_GG + 2 C_SG)."""
    e = _solve([(0.0, w / 2), (pitch - w / 2, pitch + w / 2)], kind, h0, side, air, hmax)
    e_s, e_g, e_sg = e((1.0, 0.0)), e((0.0, 1.0)), e((1.0, 1.0))
    c_sg = -(e_sg - e_s - e_g) / 2                       # both G strips together
    return {"c_s_total": e_s, "c_s_sub": e_s - c_sg, "c_sg_both": c_sg}


def c_area(kind: str = "itf") -> float:
    """aF/µm²: the stack's parallel-plate capacitance below TopMetal2."""
    if kind == "homogeneous":
        return EPS0 * 4.1 / 11.23e-6 * 1e18 * 1e-12
    s = sum(t / e for _, t, e in ITF_BELOW_TM2)
    return EPS0 / (s * 1e-6) * 1e18 * 1e-12


def edge_fringe(w: float = 60.0, kind: str = "itf", h0: float = 0.1) -> dict:
    """C' of a strip of width w and the fringe of one edge (aF/µm)."""
    cp = strip_capacitance(w, kind, h0)
    ca = c_area(kind)
    return {"w_um": w, "kind": kind, "c_per_um": cp, "c_area_aF_um2": ca,
            "fringe_per_edge_aF_um": (cp - ca * w) / 2}


def coupling_per_g_pad_fF(size: float, pitch: float, kind: str = "itf") -> float:
    """fF from the S pad to ONE G pad: the 2-D coupling per unit length of the G-S-G
    cross-section (both G strips, halved) times the facing run ``size``."""
    return gsg_capacitance(size, pitch, kind)["c_sg_both"] / 2 * size * 1e-3


if __name__ == "__main__":          # python -m onrung.cells.pad.fieldsolve
    for kind in ("homogeneous", "itf"):
        for h in (0.2, 0.1):
            r = edge_fringe(60.0, kind, h)
            print(f"{kind:12s} h0={h}: C'={r['c_per_um']:.2f} aF/um, area {r['c_area_aF_um2']:.4f} "
                  f"aF/um2, fringe/edge {r['fringe_per_edge_aF_um']:.2f} aF/um")
