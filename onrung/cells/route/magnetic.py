"""Magnetic coupling between placed spirals and routes, by the filament method of
``spiral.numeric`` (docs/route.md, "Coupling").

Every conductor is a list of straight bars (``numeric.Bar``) in path order, current from port to
port (a spiral: its drawn runs LA -> LB, leads included, in the order of
``numeric.bars_of(geometry.spiral(p))``; a route: a -> b).  The mutual inductance of two
conductors is the sum of the partial mutual inductances of every bar of one with every bar of
the other (Ruehli 1972), each computed exactly
as ``numeric.partial_matrix`` computes its off-diagonal terms (same filaments, same far-field
rule, same closed form for parallel and quadrature for oblique bars; perpendicular bars give 0):

    M = sum_i sum_j M_ij,    k = M / sqrt(L1 L2),

with L1, L2 the numerical inductances of each conductor alone (``numeric.loop_inductance`` of
its bars: a spiral's whole path with leads, a route's single-bar partial self L).
Signs: positive when the currents, each flowing from its first port to its second, link each
other's flux in the same sense.  Two coplanar spirals side by side with the same winding sense
couple negatively (the flux of one returns through the other outside its own area).

These are partial-inductance couplings of open paths (ports not closed); the spirals' leads and
the routes are included as drawn, their return paths are not.

Two representations of a spiral's path (``path``); both are in the path order of
``numeric.bars_of`` (the drawn runs, LA -> LB), and M, L1 and L2 always come from the same one:
  * "centreline" (default): the drawn centre lines a -> b (``centreline_bars``).  They chain
    exactly and switch layer at the TopVia2 array's centre, so every cross-section of the path
    carries the current once.  The closed-form (dipole) checks confirm this one.
  * "numeric": ``numeric.bars_of`` as it stands — each drawn polygon becomes the rectangle of
    equal area centred on its centroid.  At every TopVia2 landing the TopMetal2 bar and the
    TopMetal1 bar then overlap by ~3.8 µm along the path, where the current is counted twice
    (w6 s2.1 d75.23 nr2: the bars' net vector is 15.8 µm where the ports are 8.1 µm apart, and
    the loop L is 606.8 pH against 592.2 pH).  Trimming just those overlaps reproduces the
    centre-line k within 0.5 %; left in, they change k by -6 % (side by side, 120 µm) to +28 %
    (windings facing across 200 µm).  Kept for comparison (docs/route.md, "Coupling").
"""
from __future__ import annotations

import math
from functools import lru_cache

import numpy as np

from onrung.cells.route.series import stack
from onrung.cells.route.params import RouteError, RouteParams
from onrung.cells.spiral import numeric as N
from onrung.cells.spiral.params import SpiralParams, TM2_SPACE

DIRECTIONS = {"+x": (1.0, 0.0), "-x": (-1.0, 0.0), "+y": (0.0, 1.0), "-y": (0.0, -1.0)}


# --- conductors as bars ----------------------------------------------------------------------
def _dir(direction: str) -> np.ndarray:
    try:
        return np.asarray(DIRECTIONS[direction])
    except KeyError:
        raise RouteError(f"direction {direction!r} is not one of {sorted(DIRECTIONS)}") from None


def _origin(origin) -> tuple[float, float]:
    try:
        x, y = (float(v) for v in origin)
    except (TypeError, ValueError):
        raise RouteError(f"origin must be (x, y) in µm, got {origin!r}") from None
    if not (math.isfinite(x) and math.isfinite(y)):
        raise RouteError(f"origin {origin!r} is not finite")
    return x, y


def route_bar(p: RouteParams, origin=(0.0, 0.0), direction: str = "+x") -> N.Bar:
    """The route as one bar: centre line from ``origin`` (port a, µm) ``length`` µm along
    ``direction`` (port b), at its layer's mid-height."""
    x, y = _origin(origin)
    u = _dir(direction)
    st = stack(p.layer)
    zc = st["z"] + st["t"] / 2
    a = np.r_[x, y, zc]
    b = np.r_[x + u[0] * p.length, y + u[1] * p.length, zc]
    return N.Bar(tuple(a * 1e-6), tuple(b * 1e-6), p.width * 1e-6, st["t"] * 1e-6, "route",
                 p.layer)


@lru_cache(maxsize=256)
def _spiral_bars(p: SpiralParams) -> tuple:
    from onrung.cells.spiral.geometry import spiral
    return tuple(N.bars_of(spiral(p)))


def _shift(b: N.Bar, dx_m: float, dy_m: float) -> N.Bar:
    d = np.array([dx_m, dy_m, 0.0])
    return N.Bar(tuple(np.asarray(b.p0) + d), tuple(np.asarray(b.p1) + d), b.w, b.t, b.kind,
                 b.layer)


PATHS = ("numeric", "centreline")


def _path(path: str) -> str:
    if path not in PATHS:
        raise RouteError(f"path {path!r} is not one of {PATHS}")
    return path


def placed_bars(obj, origin=(0.0, 0.0), direction: str = "+x",
                path: str = "centreline") -> list[N.Bar]:
    """Bars (metres) of a SpiralParams (geometry origin = its centre, orientation = its own
    port_side; ``direction`` is ignored; ``path`` "centreline" = ``centreline_bars``,
    "numeric" = ``numeric.bars_of``) or of a RouteParams (port a at ``origin``, running
    along ``direction``), placed at ``origin`` (x, y) µm."""
    x, y = _origin(origin)
    if isinstance(obj, SpiralParams):
        if _path(path) == "centreline":
            return centreline_bars(obj, (x, y))
        return [_shift(b, x * 1e-6, y * 1e-6) for b in _spiral_bars(obj)]
    if isinstance(obj, RouteParams):
        return [route_bar(obj, (x, y), direction)]
    raise TypeError(f"expected SpiralParams or RouteParams, got {type(obj).__name__}")


def centreline_bars(p: SpiralParams, origin=(0.0, 0.0)) -> list[N.Bar]:
    """A spiral's runs as bars on their drawn centre lines a -> b (``geometry.Segment``), which
    chain exactly (each a is the previous b).  ``numeric.bars_of`` instead makes each bar the
    rectangle of the polygon's area centred on its centroid, so at a via landing the TopMetal2
    and TopMetal1 bars overlap by ~3.8 µm along the path (module docstring)."""
    x, y = _origin(origin)
    return [_shift(b, x * 1e-6, y * 1e-6) for b in _centre_lines(p)]


@lru_cache(maxsize=256)
def _centre_lines(p: SpiralParams) -> tuple:
    from onrung.cells.spiral.geometry import spiral
    out = []
    for sg in spiral(p).segments:
        st = stack(sg.layer)
        zc = st["z"] + st["t"] / 2
        a = np.r_[sg.a[0], sg.a[1], zc] * 1e-6
        b = np.r_[sg.b[0], sg.b[1], zc] * 1e-6
        out.append(N.Bar(tuple(a), tuple(b), sg.w * 1e-6, st["t"] * 1e-6, sg.kind, sg.layer))
    return tuple(out)


@lru_cache(maxsize=256)
def _polys(p: SpiralParams) -> tuple:
    from onrung.cells.spiral.geometry import spiral
    return tuple((sg.layer, np.asarray(sg.poly, dtype=float)) for sg in spiral(p).segments)


def outlines(obj, origin=(0.0, 0.0), direction: str = "+x") -> list[tuple[str, np.ndarray]]:
    """Drawn conductor polygons (layer, (n, 2) µm) of the placed object: a spiral's segment
    polygons (convex quadrilaterals), a route's rectangle."""
    x, y = _origin(origin)
    if isinstance(obj, SpiralParams):
        return [(layer, P + (x, y)) for layer, P in _polys(obj)]
    if isinstance(obj, RouteParams):
        u = _dir(direction)
        n = np.array([-u[1], u[0]]) * obj.width / 2
        a = np.array([x, y])
        b = a + u * obj.length
        return [(obj.layer, np.array([a - n, b - n, b + n, a + n]))]
    raise TypeError(f"expected SpiralParams or RouteParams, got {type(obj).__name__}")


#: filaments across a route's width: as many as keep the sub-bars about square, up to this
#: (finer than numeric.NW_MAX = 12 so that wide thin Metal5 runs converge too)
ROUTE_NW_MAX = 64


def numeric_L(p: RouteParams) -> float:
    """Partial self inductance (H) of the route's bar by filaments (``numeric.loop_inductance``
    of the single bar, 3 filaments across the thickness, about square sub-bars across the
    width up to ROUTE_NW_MAX) — the independent check of ``series.formula_L``."""
    t = stack(p.layer)["t"]
    nw = int(min(ROUTE_NW_MAX, max(1, round(p.width / (t / N.NT)))))
    return N.loop_inductance([route_bar(p)], nw, N.NT)


@lru_cache(maxsize=256)
def self_L(obj, path: str = "centreline") -> float:
    """Numerical inductance (H) of the conductor alone: a spiral's ``numeric.loop_inductance``
    of its centre-line bars (``path`` "numeric": ``numeric.numeric_L``; leads included in
    both), a route's single-bar partial self inductance (filaments, ``numeric_L``)."""
    if isinstance(obj, SpiralParams):
        if _path(path) == "centreline":
            return N.loop_inductance(centreline_bars(obj))
        return N.numeric_L(obj)
    if isinstance(obj, RouteParams):
        return numeric_L(obj)
    raise TypeError(f"expected SpiralParams or RouteParams, got {type(obj).__name__}")


# --- mutual inductance -----------------------------------------------------------------------
def mutual(bars_a, bars_b, far: float | None = N.FAR) -> float:
    """Mutual inductance (H) between two conductors given as bar lists (current p0 -> p1 in
    every bar): the sum of all partial mutuals M_ij, i in a, j in b, computed as
    ``numeric.partial_matrix`` does off its diagonal.  ``far=None`` uses the full filament
    sets for every pair (no far-field shortcut; slower, for checking)."""
    bars_a, bars_b = list(bars_a), list(bars_b)
    fa = [N._filaments(b, *N.grid_for(b)) for b in bars_a]
    fb = [N._filaments(b, *N.grid_for(b)) for b in bars_b]
    total = 0.0
    for i, bi in enumerate(bars_a):
        ui = bi.u
        for j, bj in enumerate(bars_b):
            dot = float(ui @ bj.u)
            if abs(dot) < 1e-12:
                continue                      # perpendicular: Neumann's integrand is 0
            size = max(bi.w, bi.t, bj.w, bj.t)
            if far is not None and N._closest(bi, bj) > far * size:
                A0, A1 = np.asarray(bi.p0)[None], np.asarray(bi.p1)[None]
                B0, B1 = np.asarray(bj.p0)[None], np.asarray(bj.p1)[None]
            else:
                A0, A1 = fa[i]
                B0, B1 = fb[j]
            ii, jj = N._pairs(len(A0), len(B0))
            if abs(abs(dot) - 1) < 1e-12:
                v = N._mutual_parallel(A0[ii], A1[ii], B0[jj], B1[jj], ui).sum()
            else:
                v = N._mutual_general(A0[ii], A1[ii], B0[jj], B1[jj]).sum()
            total += N._K * dot * v / (len(A0) * len(B0))
    return float(total)


# --- overlap ---------------------------------------------------------------------------------
def _sat_overlap(P: np.ndarray, Q: np.ndarray, gap: float = 0.0) -> bool:
    """True if convex polygons P and Q come closer than ``gap`` along every separating axis
    candidate (edge normals of both), i.e. they overlap (gap 0) or nearly touch."""
    for poly in (P, Q):
        e = np.roll(poly, -1, axis=0) - poly
        for ex, ey in e:
            nrm = np.array([-ey, ex])
            ln = math.hypot(*nrm)
            if ln < 1e-12:
                continue
            nrm /= ln
            p, q = P @ nrm, Q @ nrm
            if p.max() + gap <= q.min() + 1e-9 or q.max() + gap <= p.min() + 1e-9:
                return False
    return True


def overlaps(obj1, origin1, obj2, origin2, dir1="+x", dir2="+x", gap: float = 0.0) -> bool:
    """True if any conductor polygon of the first object overlaps (or, gap > 0, comes within
    ``gap`` µm of, by the separating-axis test) one of the second on the same layer."""
    o1 = outlines(obj1, origin1, dir1)
    o2 = outlines(obj2, origin2, dir2)
    for la, P in o1:
        for lb, Q in o2:
            if la != lb:
                continue
            if (P[:, 0].max() + gap < Q[:, 0].min() or Q[:, 0].max() + gap < P[:, 0].min()
                    or P[:, 1].max() + gap < Q[:, 1].min() or Q[:, 1].max() + gap < P[:, 1].min()):
                continue
            if _sat_overlap(P, Q, gap):
                return True
    return False


# --- coupling coefficient --------------------------------------------------------------------
@lru_cache(maxsize=4096)
def _detail(p1, o1, d1, p2, o2, d2, path) -> tuple:
    if overlaps(p1, o1, p2, o2, d1, d2):
        raise RouteError(f"{p1.cell_name} at {o1} and {p2.cell_name} at {o2} overlap on a "
                         f"common layer (a short, not a coupling)")
    M = mutual(placed_bars(p1, o1, d1, path), placed_bars(p2, o2, d2, path))
    L1, L2 = self_L(p1, path), self_L(p2, path)
    return M, L1, L2, M / math.sqrt(L1 * L2)


def coupling_detail(p1, origin1, p2, origin2, dir1: str = "+x", dir2: str = "+x",
                    path: str = "centreline") -> dict:
    """M (H), L1, L2 (H) and k of the two placed conductors (see ``coupling``)."""
    o1, o2 = _origin(origin1), _origin(origin2)
    _dir(dir1), _dir(dir2), _path(path)
    M, L1, L2, k = _detail(p1, o1, dir1, p2, o2, dir2, path)
    return dict(M=M, L1=L1, L2=L2, k=k)


def coupling(p1, origin1, p2, origin2, dir1: str = "+x", dir2: str = "+x",
             path: str = "centreline") -> float:
    """Coupling coefficient k = M / sqrt(L1 L2) of two placed conductors.

    ``p1``, ``p2``: SpiralParams (placed with the geometry origin — the winding's centre — at
    ``origin`` (x, y) µm, turned to its own port_side) or RouteParams (port a at ``origin``,
    running along ``dir`` "+x", "-x", "+y" or "-y").  ``path``: a spiral's bars,
    "centreline" or "numeric" (``numeric.bars_of``; module docstring).  Raises RouteError if
    the two overlap on a common layer.  Cached: the same arguments are computed once."""
    return coupling_detail(p1, origin1, p2, origin2, dir1, dir2, path)["k"]


# --- spacing rule ----------------------------------------------------------------------------
AXES = {"x": (1.0, 0.0), "y": (0.0, 1.0)}


def _axis(axis: str) -> np.ndarray:
    try:
        return np.asarray(AXES[axis])
    except KeyError:
        raise RouteError(f"axis {axis!r} is not 'x' or 'y'") from None


def touch_spacing(p1, p2, axis: str = "x", space: float = TM2_SPACE) -> float:
    """Smallest centre spacing (µm) along ``axis`` at which the conductors of ``p2`` (placed at
    spacing along +axis from ``p1`` at the origin) keep ``space`` µm (TM2.b 2.0) from those of
    ``p1`` by their extents along the axis."""
    u = _axis(axis)
    hi1 = max(float((P @ u).max()) for _, P in outlines(p1))
    lo2 = min(float((P @ u).min()) for _, P in outlines(p2))
    return hi1 - lo2 + space


def box_spacing(p1, p2, axis: str = "x") -> float:
    """Centre spacing (µm) at which the two spiral cells' bounding boxes (IND marker + 30 µm
    margin + substrate tap ring, ``geometry.spiral(p).bbox``) abut along ``axis``."""
    from onrung.cells.spiral.geometry import spiral
    u = _axis(axis)
    b1, b2 = spiral(p1).bbox, spiral(p2).bbox
    i = 0 if u[0] else 1
    return b1[2 + i] - b2[i]


def k_at(p1, p2, spacing: float, axis: str = "x", path: str = "centreline") -> float:
    """k with ``p1`` at the origin and ``p2`` at ``spacing`` µm along +axis."""
    u = _axis(axis)
    return coupling(p1, (0.0, 0.0), p2, (float(u[0] * spacing), float(u[1] * spacing)),
                    path=path)


#: coarse scan step (µm) of ``min_spacing`` before its bisection
SCAN_STEP = 20.0


@lru_cache(maxsize=256)
def min_spacing(p1, p2, k_max: float = 0.02, axis: str = "x", step: float = 0.5,
                path: str = "centreline") -> float:
    """Smallest centre spacing (µm, a multiple of ``step``) along ``axis`` with |k| <= k_max at
    it and at every scanned spacing beyond it (p1 at the origin, p2 along +axis, each turned to
    its own port_side; ``path`` as in ``coupling``).  Not below ``touch_spacing`` (conductors
    2 µm apart, TM2.b) rounded up to ``step``.

    Method: scan |k| from the touching spacing upward in SCAN_STEP µm steps until it has been
    <= k_max and falling at three scan points in a row; the last scan point above k_max and the
    next one bracket the answer, found by bisection on the ``step`` grid.  If |k| <= k_max
    already at the touching spacing (and stays so), that spacing is returned."""
    if isinstance(k_max, bool) or not (isinstance(k_max, (int, float)) and math.isfinite(k_max)
                                       and k_max > 0):
        raise RouteError(f"k_max must be a positive number, got {k_max!r}")
    if isinstance(step, bool) or not (isinstance(step, (int, float)) and math.isfinite(step)
                                      and step > 0):
        raise RouteError(f"step must be a positive number, got {step!r}")
    _axis(axis), _path(path)
    n0 = math.ceil(touch_spacing(p1, p2, axis) / step - 1e-9)

    def kabs(n):
        return abs(k_at(p1, p2, n * step, axis, path))

    nscan = max(1, int(round(SCAN_STEP / step)))
    last_bad = None            # largest scanned n with |k| > k_max
    good_run = 0
    prev = math.inf
    n = n0
    for _ in range(400):
        kk = kabs(n)
        if kk > k_max:
            last_bad, good_run = n, 0
        else:
            good_run = good_run + 1 if kk <= prev else 0
        prev = kk
        if good_run >= 3:
            break
        n += nscan
    else:
        raise RouteError(f"|k| of {p1.cell_name} / {p2.cell_name} stays above {k_max} "
                         f"up to {n * step:.0f} µm")
    if last_bad is None:
        return n0 * step
    lo, hi = last_bad, last_bad + nscan          # |k| > k_max at lo, <= k_max at hi
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if kabs(mid) > k_max:
            lo = mid
        else:
            hi = mid
    return hi * step
