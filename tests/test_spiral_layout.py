"""Spiral parameters, geometry and layout views without the kit: validation, purity, grid,
45° edges, symmetry, topology (TopMetal2 pieces = nr), CDL text, no file for a forbidden geometry,
and the spiral LVS parameter checks on planted device records."""
from __future__ import annotations

import math
import subprocess
import sys

import pytest

from onrung.cells.spiral import SpiralParams, SpiralRuleError, min_d, spiral
from onrung.cells.spiral import params as P
from onrung.cells.spiral.geometry import LAYERS, min_d_geometric
from onrung.cells.spiral.layout import cdl, gds_spec, terminal_order, write_gds
from onrung.cells.spiral.signoff import SWEEP, extract_vs_params, param_diffs

SIDES = ("south", "north", "east", "west")
GEOMS = list(SWEEP) + [SpiralParams(5.0, 2.105, min_d(5.0, 2.105, 2), 2, "south"),
                       SpiralParams(2.005, 2.1, min_d(2.005, 2.1, 3), 3, "north")]


def _nm(v):
    return v * 1000.0


def _on_grid(v, g=5):
    n = _nm(v)
    return abs(n - round(n)) < 1e-6 and round(n) % g == 0


# ------------------------------------------------------------------------------ parameters
def test_kit_default_is_allowed_and_named():
    p = SpiralParams(2, 2.1, 15.48, 1)
    assert p.outer == pytest.approx(19.48)
    assert p.cell_name == "spiral_w2p00_s2p10_d15p48_n1_S"
    assert SpiralParams(2.005, 2.1, 30, 1, "west").cell_name == "spiral_w2p005_s2p10_d30p00_n1_W"
    d = p.as_dict()
    assert d["w"] == 2.0 and d["nr"] == 1 and d["outer"] == pytest.approx(19.48)
    assert d["cell_name"] == p.cell_name and d["port_side"] == "south"


def test_outer_formula():
    p = SpiralParams(6, 2.5, 64, 2)
    assert p.outer == pytest.approx(64 + 2 * 2 * 6 + 2 * 1 * 2.5)


@pytest.mark.parametrize("kw, words", [
    (dict(w=1.995, s=2.1, d=40, nr=1), "TM2.a"),
    (dict(w=25.005, s=2.1, d=200, nr=1), "Slt.c.TM2"),
    (dict(w=5, s=2.095, d=40, nr=1), "Smin"),
    (dict(w=2.001, s=2.1, d=40, nr=1), "grid"),
    (dict(w=2, s=2.1025, d=40, nr=1), "grid"),
    (dict(w=2, s=2.1, d=40.005, nr=1), "0.01"),
    (dict(w=2, s=2.1, d=15.47, nr=1), "Dmin"),
    (dict(w=5, s=2.1, d=29.23, nr=1), "minimum inner diameter"),
    (dict(w=5, s=2.1, d=50.55, nr=2), "inductor_minD"),
    (dict(w=5, s=2.1, d=80, nr=0), "nr"),
    (dict(w=5, s=2.1, d=80, nr=4), "nr"),
    (dict(w=5, s=2.1, d=80, nr=1.5), "whole number"),
    (dict(w=float("nan"), s=2.1, d=80, nr=1), "finite"),
    (dict(w=5, s=float("inf"), d=80, nr=1), "finite"),
    (dict(w=5, s=2.1, d=None, nr=1), "number"),
    (dict(w=5, s=2.1, d=80, nr=1, port_side="up"), "port_side"),
    (dict(w=25, s=2.1, d=350.02, nr=1), "400"),
])
def test_forbidden_geometry_names_the_rule(kw, words):
    with pytest.raises(SpiralRuleError) as e:
        SpiralParams(**kw)
    assert words in str(e.value)
    assert isinstance(e.value, ValueError)


@pytest.mark.parametrize("kw", [
    dict(w=2.0, s=2.1, d=15.48, nr=1), dict(w=25.0, s=2.1, d=min_d(25, 2.1, 1), nr=1),
    dict(w=5, s=2.1, d=min_d(5, 2.1, 2), nr=2), dict(w=5, s=2.1, d=min_d(5, 2.1, 3), nr=3),
    dict(w=25, s=2.1, d=350.0, nr=1),            # outer exactly 400
])
def test_limits_themselves_are_allowed(kw):
    p = SpiralParams(**kw)
    spiral(p)


def test_min_d_sources():
    # the kit's PCell formula for its own default (utility_functions.inductor_minD)
    assert P.kit_min_d(2, 2.1, 1) == pytest.approx(14.76)
    for w, s, n in [(2, 2.1, 1), (5, 2.1, 2), (3, 2.1, 3), (10, 3, 2)]:
        m = min_d(w, s, n)
        assert m >= P.D_MIN_KIT and m >= P.kit_min_d(w, s, n) - 1e-9
        assert m >= min_d_geometric(w, s, n)
        SpiralParams(w, s, m, n)
        with pytest.raises(SpiralRuleError):
            SpiralParams(w, s, round(m - 0.01, 2), n)


# ------------------------------------------------------------------------------ geometry
def test_geometry_module_is_pure_python():
    code = ("import sys; import onrung.cells.spiral.geometry as g; "
            "assert 'klayout' not in sys.modules and 'pya' not in sys.modules; print('ok')")
    r = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
    assert r.returncode == 0 and "ok" in r.stdout, r.stderr


def test_geometry_is_a_pure_function():
    p = SWEEP[4]
    assert spiral(p) == spiral(p)
    assert gds_spec(p) == gds_spec(SpiralParams(**{k: getattr(p, k) for k in
                                                    ("w", "s", "d", "nr", "port_side")}))


@pytest.mark.parametrize("p", GEOMS, ids=lambda p: p.cell_name)
def test_every_drawn_coordinate_on_5nm_grid(p):
    g = spiral(p)
    n = 0
    for _, poly in g.shapes():
        for x, y in poly:
            assert _on_grid(x) and _on_grid(y), (x, y)
            n += 1
    for lb in g.labels:
        assert _on_grid(lb.xy[0]) and _on_grid(lb.xy[1])
    assert n > 100


def _angle_ok(a, b):
    dx, dy = _nm(b[0] - a[0]), _nm(b[1] - a[1])
    return abs(dx) < 1e-6 or abs(dy) < 1e-6 or abs(abs(dx) - abs(dy)) < 1e-6


@pytest.mark.parametrize("p", GEOMS, ids=lambda p: p.cell_name)
def test_edges_are_0_45_90_except_shared_mitres(p):
    """Every polygon edge is 0/45/90°, except a mitre cut that the next run of the same layer
    shares exactly (an inner edge of the merged shape, which is all the mask sees)."""
    g = spiral(p)
    segs = g.segments
    for i, sg in enumerate(segs):
        pts = list(sg.poly)
        assert len(pts) == 4
        for k in range(4):
            a, b = pts[k], pts[(k + 1) % 4]
            if _angle_ok(a, b):
                continue
            shared = False
            for j in (i - 1, i + 1):
                if 0 <= j < len(segs) and segs[j].layer == sg.layer:
                    q = segs[j].poly
                    edges = {(q[m], q[(m + 1) % 4]) for m in range(4)}
                    shared |= (a, b) in edges or (b, a) in edges
            assert shared, f"segment {i} edge {a}->{b} is not 0/45/90 and not shared"
    for _, poly in list(g.shapes())[len(segs):]:
        for k in range(len(poly)):
            assert _angle_ok(poly[k], poly[(k + 1) % len(poly)])


@pytest.mark.parametrize("p", GEOMS, ids=lambda p: p.cell_name)
def test_path_is_continuous_and_topmetal2_falls_into_nr_pieces(p):
    g = spiral(p)
    segs = g.segments
    assert segs[0].kind == "lead" and segs[-1].kind == "lead"
    for a, b in zip(segs, segs[1:]):
        assert a.b == pytest.approx(b.a, abs=1e-9)
    assert segs[0].a == pytest.approx(g.ports["LA"]) and segs[-1].b == pytest.approx(g.ports["LB"])
    pieces = 1 + sum(1 for a, b in zip(segs, segs[1:])
                     if a.layer == "TopMetal2" and b.layer != "TopMetal2")
    assert pieces == p.nr                      # the kit's LVS counts turns this way
    assert sum(sg.kind == "crossover" for sg in segs) == p.nr - 1
    assert g.crossings == p.nr - 1
    assert {sg.layer for sg in segs} <= {"TopMetal2", "TopMetal1"}
    assert all(sg.layer == "TopMetal1" for sg in segs if sg.kind == "crossunder")
    assert all(sg.w == p.w for sg in segs)


def _ext(polys):
    xs = [x for poly in polys for x, _ in poly]
    ys = [y for poly in polys for _, y in poly]
    return min(xs), min(ys), max(xs), max(ys)


@pytest.mark.parametrize("p", GEOMS, ids=lambda p: p.cell_name)
def test_core_extent_across_the_port_axis_is_the_outer_diameter(p):
    """The deck takes d from the core's extent edge opposite the ports; it must be p.outer."""
    g = spiral(p)
    x0, y0, x1, y1 = _ext([sg.poly for sg in g.segments])
    across = (x1 - x0) if p.port_side in ("south", "north") else (y1 - y0)
    assert across == pytest.approx(p.outer, abs=1e-6)
    # the inner diameter the deck derives from it
    assert across - 2 * (p.nr - 1) * p.s - 2 * p.nr * p.w == pytest.approx(p.d, abs=1e-6)


@pytest.mark.parametrize("p", [SWEEP[0], SWEEP[4], SWEEP[5]], ids=lambda p: p.cell_name)
def test_mirror_symmetry_about_the_port_axis(p):
    q = SpiralParams(p.w, p.s, p.d, p.nr, "south")
    g = spiral(q)

    def key(poly):
        return tuple(sorted((round(x, 4), round(y, 4)) for x, y in poly))

    def mir(poly):
        return [(-x, y) for x, y in poly]

    segs = g.segments
    # bands: the side and corner runs (those not crossing x = 0 region) mirror onto each other
    wind = [sg for sg in segs if sg.kind == "winding"
            and min(x for x, _ in sg.poly) * max(x for x, _ in sg.poly) > 0
            and max(abs(x) for x, _ in sg.poly) > q.outer / 2 - q.nr * (q.w + q.s) - 1e-6
            and not all(abs(y) > q.d / 2 for _, y in sg.poly)]
    keys = {key(sg.poly) for sg in wind}
    assert wind and all(key(mir(sg.poly)) in keys for sg in wind)
    # leads mirror each other; each crossover jog mirrors onto a crossunder diagonal
    assert key(mir(segs[0].poly)) == key(segs[-1].poly)
    diag_tm1 = {key(sg.poly) for sg in segs if sg.kind == "crossunder"}
    for sg in segs:
        if sg.kind == "crossover":
            assert key(mir(sg.poly)) in diag_tm1
    # the half path lengths agree (the crossunder/via detour is the only difference)
    # (split where the path crosses the axis in the innermost band's join)
    i = next(i for i, sg in enumerate(segs) if sg.kind == "winding" and sg.ring == q.nr - 1
             and sg.a[0] * sg.b[0] < 0)
    mid = segs[i].a[0] / (segs[i].a[0] - segs[i].b[0]) * segs[i].length
    la = sum(s.length for s in segs[:i]) + mid
    lb = sum(s.length for s in segs[i + 1:]) + segs[i].length - mid
    assert la == pytest.approx(lb, rel=0.02)
    # markers and tap ring are mirror symmetric as sets
    mk = {(m.layer, key(m.poly)) for m in g.markers if m.role != "pin_sub"}
    assert all((m.layer, key(mir(m.poly))) in mk for m in g.markers if m.role != "pin_sub")
    tp = {(m.layer, key(m.poly)) for m in g.tap}
    assert all((m.layer, key(mir(m.poly))) in tp for m in g.tap)


@pytest.mark.parametrize("side", SIDES)
def test_port_side_rotates_the_whole_geometry(side):
    base = SWEEP[4]
    s = spiral(SpiralParams(base.w, base.s, base.d, base.nr, "south"))
    r = spiral(SpiralParams(base.w, base.s, base.d, base.nr, side))
    rot = {"south": lambda x, y: (x, y), "north": lambda x, y: (-x, -y),
           "east": lambda x, y: (-y, x), "west": lambda x, y: (y, -x)}[side]
    for a, b in zip(s.segments, r.segments):
        assert [rot(*v) for v in a.poly] == pytest.approx(list(b.poly))
        assert a.layer == b.layer and a.kind == b.kind
    la, lb = r.ports["LA"], r.ports["LB"]
    # LA is on the left as seen from the port side (looking toward the spiral)
    if side == "south":
        assert la[0] < lb[0] and la[1] == lb[1] < 0
    elif side == "north":
        assert la[0] > lb[0] and la[1] == lb[1] > 0
    elif side == "east":
        assert la[1] < lb[1] and la[0] == lb[0] > 0
    else:
        assert la[1] > lb[1] and la[0] == lb[0] < 0


@pytest.mark.parametrize("p", GEOMS, ids=lambda p: p.cell_name)
def test_vias_sit_inside_both_metals_with_the_kit_enclosure(p):
    g = spiral(p)
    assert len(g.vias) >= 2 * (p.nr - 1)
    if p.nr == 1:
        assert not g.vias
    def inside(pt, poly):                      # convex quadrilateral, either orientation
        s = []
        for k in range(len(poly)):
            (ax, ay), (bx, by) = poly[k], poly[(k + 1) % len(poly)]
            s.append((bx - ax) * (pt[1] - ay) - (by - ay) * (pt[0] - ax))
        return all(v >= -1e-9 for v in s) or all(v <= 1e-9 for v in s)

    e = P.TV2_ENC
    for v in g.vias:
        x0, y0, x1, y1 = v.rect
        assert x1 - x0 == pytest.approx(P.TV2_SIZE) and y1 - y0 == pytest.approx(P.TV2_SIZE)
        corners = [(x0 - e, y0 - e), (x1 + e, y0 - e), (x1 + e, y1 + e), (x0 - e, y1 + e)]
        for layer in ("TopMetal2", "TopMetal1"):
            assert any(all(inside(c, sg.poly) for c in corners)
                       for sg in g.segments if sg.layer == layer), (layer, v)
    for a in g.vias:
        for b in g.vias:
            if a is b:
                continue
            dx = max(b.rect[0] - a.rect[2], a.rect[0] - b.rect[2])
            dy = max(b.rect[1] - a.rect[3], a.rect[1] - b.rect[3])
            assert math.hypot(max(dx, 0), max(dy, 0)) >= P.TV2_SPACE - 1e-9 or \
                (dx >= P.TV2_SPACE - 1e-9 or dy >= P.TV2_SPACE - 1e-9)


def test_markers_pins_and_labels_for_the_kit_lvs():
    p = SWEEP[4]
    g = spiral(p)
    roles = [m.role for m in g.markers]
    assert roles.count("ind") == 1 and "ind_pin_LA" in roles and "ind_pin_LB" in roles
    texts = {(lb.layer, lb.text) for lb in g.labels}
    assert {("IND.text", "LA"), ("IND.text", "LB"), ("TEXT", "inductor2"),
            ("Metal1.text", "sub")} <= texts
    cover = {m.layer for m in g.markers if m.role in ("cover", "ind")}
    assert {"IND", "PWell.block", "TopMetal2.nofill", "TopMetal1.nofill", "Activ.nofill",
            "Metal1.nofill", "NoRCX"} <= cover
    for name in {m.layer for m in g.markers} | {t.layer for t in g.tap} | {lb.layer for lb in g.labels}:
        assert name in LAYERS
    assert LAYERS["TopMetal2"] == (134, 0) and LAYERS["IND.pin"] == (27, 2)
    assert LAYERS["IND.text"] == (27, 25) and LAYERS["TEXT"] == (63, 0)
    # IND labels sit on their pin, inside the IND marker
    ind = next(m for m in g.markers if m.role == "ind")
    ix0, iy0, ix1, iy1 = _ext([ind.poly])
    for lb in g.labels:
        if lb.layer == "IND.text":
            pin = next(m for m in g.markers if m.role == f"ind_pin_{lb.text}")
            x0, y0, x1, y1 = _ext([pin.poly])
            assert x0 <= lb.xy[0] <= x1 and y0 <= lb.xy[1] <= y1
            assert ix0 < lb.xy[0] < ix1 and iy0 < lb.xy[1] < iy1
    # tap ring outside IND with the PWB.f clearance
    tx0, ty0, tx1, ty1 = _ext([t.poly for t in g.tap if t.layer == "Activ"])
    assert tx0 < ix0 - 0.24 and ty0 < iy0 - 0.24 and tx1 > ix1 + 0.24 and ty1 > iy1 + 0.24
    assert g.bbox == pytest.approx(_ext([poly for _, poly in g.shapes()]))


# ------------------------------------------------------------------------------ CDL and files
@pytest.mark.parametrize("side, order", [("south", ("LA", "LB")), ("east", ("LA", "LB")),
                                         ("north", ("LB", "LA")), ("west", ("LB", "LA"))])
def test_cdl_text(side, order):
    p = SpiralParams(2, 2.1, 15.48, 1, side)
    t = cdl(p)
    assert f".SUBCKT {p.cell_name} LA LB sub" in t
    assert f"L1 {order[0]} {order[1]} sub inductor w=2u s=2.1u d=15.48u nr_r=1" in t
    assert t.rstrip().endswith(f".ENDS {p.cell_name}")
    assert terminal_order(p) == order
    assert "d=17.03u" in cdl(p, d=17.03) and "nr_r=2" in cdl(p, nr=2)


def test_forbidden_geometry_writes_no_file(tmp_path):
    out = tmp_path / "x.gds"
    with pytest.raises(SpiralRuleError):
        write_gds(dict(w=1.0, s=2.1, d=40, nr=1), out)
    with pytest.raises(SpiralRuleError):
        write_gds(dict(w=5, s=2.1, d=20, nr=2), out)
    assert not out.exists() and not list(tmp_path.iterdir())


# ------------------------------------------------------------------------------ LVS parameter checks
def _dev(lp=None, sp=None, cls="inductor"):
    d = {"class": cls, "layout": "$1", "schematic": "1", "status": "Match"}
    if lp is not None:
        d["layout_params"] = lp
    if sp is not None:
        d["schematic_params"] = sp
    return d


BASE = {"w": 5.0, "s": 2.1, "d": 50.0, "nr_r": 2.0}


def _with(**kw):
    d = dict(BASE)
    d.update(kw)
    return d


@pytest.mark.parametrize("sp, ok", [
    (BASE, True),
    (_with(d=50.0 / 1.05), True),                # layout/CDL - 1 = +5 %: at the limit
    (_with(d=50.0 / 0.95), True),                # -5 %
    (_with(d=50.0 / 1.0502), False),             # just past +5 %
    (_with(d=50.0 / 0.9498), False),
    (_with(d=55.0), False),                      # CDL d + 10 %
    (_with(w=5.005), True), (_with(w=4.995), True), (_with(w=5.0051), False),
    (_with(s=2.105), True), (_with(s=2.0949), False),
    (_with(nr_r=3.0), False), (_with(nr_r=1.0), False),
    (_with(d=float("nan")), False), (_with(w=float("inf")), False), (_with(nr_r=None), False),
    ({k: v for k, v in BASE.items() if k != "d"}, False),
])
def test_param_diffs_gates(sp, ok):
    assert (param_diffs([_dev(BASE, sp)]) == []) is ok


def test_param_diffs_unpaired_or_missing_fails():
    assert param_diffs([])
    assert param_diffs([_dev(BASE, None)])
    assert param_diffs([_dev(None, BASE)])
    assert param_diffs([_dev(BASE, BASE, cls="sg13_lv_nmos")])


@pytest.mark.parametrize("lp, ok", [
    ({"w": 5.0, "s": 2.1, "d": 60.0, "nr_r": 2}, True),
    ({"w": 5.005, "s": 2.095, "d": 60.005, "nr_r": 2}, True),      # one grid step: the limit
    ({"w": 5.0, "s": 2.1, "d": 60.0051, "nr_r": 2}, False),
    ({"w": 4.9949, "s": 2.1, "d": 60.0, "nr_r": 2}, False),
    ({"w": 5.0, "s": 2.1, "d": 60.0, "nr_r": 3}, False),
    ({"w": 5.0, "s": 2.1, "d": float("nan"), "nr_r": 2}, False),
    ({"w": 5.0, "s": 2.1, "nr_r": 2}, False),
    (None, False),
])
def test_extract_vs_params(lp, ok):
    p = SpiralParams(5.0, 2.1, 60.0, 2)
    assert (extract_vs_params(p, lp) == []) is ok


def test_geometry_without_the_ring_contacts():
    """spiral(p, ring=False) is spiral(p) without the tie ring's Cont array (what the model
    reads is the same: conductor and vias), and the model is the same either way."""
    from onrung.cells.spiral import model as M
    for side in ("south", "west"):
        p = SpiralParams(w=6, s=2.1, d=68.41, nr=2, port_side=side)
        full, lean = spiral(p), spiral(p, ring=False)
        assert [(t.layer, t.poly) for t in full.tap if t.layer != "Cont"] == \
            [(t.layer, t.poly) for t in lean.tap]
        assert sum(t.layer == "Cont" for t in full.tap) > 100
        assert [s.poly for s in full.segments] == [s.poly for s in lean.segments]
        assert [v.rect for v in full.vias] == [v.rect for v in lean.vias]
        assert M.model_from_geometry(p, full).as_dict() == M.model(p).as_dict()
