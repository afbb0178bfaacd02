"""Spiral lumped model, numerical inductance, views (s2p, SPICE) and their checks.

Most tests need no kit; the ngspice cross-check uses the need_kit fixture."""
import math

import numpy as np
import pytest

from onrung.cells.spiral import SpiralParams, spiral
from onrung.cells.spiral import model as M
from onrung.cells.spiral import numeric as N
from onrung.cells.spiral import report as R
from onrung.cells.spiral import views as V

#: a 2-turn spiral: its TopMetal1 crossunder lies in the LB half, so the two ports differ
ASYM = SpiralParams(w=6.0, s=2.5, d=64.0, nr=2, port_side="south")
KIT = SpiralParams(**R.KIT_DEFAULT)


@pytest.fixture(scope="module")
def rows():
    return R.rows()


# ---------------------------------------------------------------- numerical engine
def test_numeric_square_loop_matches_rosa_grover():
    """Square loop, side a, w x t bar: L = (2 mu0 a / pi) [ln(a / g) - 0.774], g = 0.2235 (w + t)
    (Rosa/Grover round-wire square with the rectangle's GMD)."""
    for a_um, w, t in [(100, 2, 3), (200, 10, 3), (50, 2, 2)]:
        a = a_um * 1e-6
        P = [(0, 0, 0), (a, 0, 0), (a, a, 0), (0, a, 0)]
        bars = [N.Bar(P[i], P[(i + 1) % 4], w * 1e-6, t * 1e-6) for i in range(4)]
        g = 0.2235 * (w + t) * 1e-6
        ref = 2 * M.MU0 * a / math.pi * (math.log(a / g) - 0.774)
        assert N.loop_inductance(bars) == pytest.approx(ref, rel=0.01)


def test_numeric_quadrature_matches_closed_form():
    """Non-parallel path (quadrature) agrees with the parallel closed form in the limit, and a
    rotated loop gives the same inductance."""
    A0 = np.array([[0, 0, 0.0]])
    A1 = np.array([[1e-4, 0, 0.0]])
    B0 = np.array([[0, 5e-6, 0.0]])
    ref = N._mutual_parallel(A0, A1, B0, np.array([[1e-4, 5e-6, 0.0]]), np.array([1.0, 0, 0]))
    got = N._mutual_general(A0, A1, B0, np.array([[1e-4, 5e-6 + 1e-13, 0.0]]))
    assert got[0] == pytest.approx(ref[0], rel=1e-6)
    a = 100e-6
    c = s = math.sqrt(0.5)
    P = [(0, 0), (a, 0), (a, a), (0, a)]
    rot = [(x * c - y * s, x * s + y * c, 0.0) for x, y in P]
    sq = [N.Bar((*P[i], 0.0), (*P[(i + 1) % 4], 0.0), 2e-6, 3e-6) for i in range(4)]
    rq = [N.Bar(rot[i], rot[(i + 1) % 4], 2e-6, 3e-6) for i in range(4)]
    assert N.loop_inductance(rq) == pytest.approx(N.loop_inductance(sq), rel=1e-6)


def test_numeric_bar_from_polygon():
    b = N.bar_from_polygon([(0, 0), (10, 0), (10, 2), (0, 2)], (0, 1), (10, 1), 3.0, 11.23)
    assert b.w == pytest.approx(2e-6) and b.length == pytest.approx(10e-6)
    assert b.p0[2] == pytest.approx(12.73e-6)
    with pytest.raises(ValueError):
        N.bar_from_polygon([(0, 0), (math.nan, 0), (1, 1)], (0, 0), (1, 0), 3.0, 0.0)


def test_numeric_invariant_to_port_side():
    for side in ("north", "east", "west"):
        p = SpiralParams(w=ASYM.w, s=ASYM.s, d=ASYM.d, nr=ASYM.nr, port_side=side)
        assert N.numeric_L(p) == pytest.approx(N.numeric_L(ASYM), rel=1e-9)
        assert M.model(p).L_dc == pytest.approx(M.model(ASYM).L_dc, rel=1e-12)


# ---------------------------------------------------------------- model vs numerical L
def test_model_vs_numeric_passes_on_sweep(rows):
    assert len(rows) >= 6
    assert min(r["outer"] for r in rows) < 20 and max(r["outer"] for r in rows) >= 250
    assert {r["nr"] for r in rows} >= {1, 2, 3}
    c = R.compare_L_numeric([(r["cell"], r["L_dc_pH"], r["L_num_pH"]) for r in rows])
    assert c.ok, c.text


@pytest.mark.parametrize("k", [2.0, 0.5, 1000.0, 1e-3])
def test_model_vs_numeric_fails_on_planted_scale(rows, k):
    """L x2, L /2, L in nH taken as pH (x1000) and the reverse."""
    pairs = [(r["cell"], r["L_dc_pH"], r["L_num_pH"]) for r in rows]
    pairs[len(pairs) // 2] = (pairs[len(pairs) // 2][0], pairs[len(pairs) // 2][1] * k,
                              pairs[len(pairs) // 2][2])
    assert not R.compare_L_numeric(pairs).ok


def test_model_vs_numeric_fails_on_scaled_model():
    """The planted fault inside the model itself (all its inductances x2) is caught."""
    m2 = M.model(ASYM).scaled(kL=2.0)
    assert not R.compare_L_numeric([("x", m2.L_dc, N.numeric_L(ASYM))]).ok


def test_compare_limits_and_invalid():
    assert R.compare_L_numeric([("a", 110.0, 100.0), ("b", 90.0, 100.0)]).ok
    assert not R.compare_L_numeric([("a", 110.01, 100.0)]).ok
    assert not R.compare_L_numeric([("a", 89.99, 100.0)]).ok
    for bad in (math.nan, math.inf, -1.0, 0.0, None, "x"):
        assert not R.compare_L_numeric([("a", bad, 100.0)]).ok
        assert not R.compare_L_numeric([("a", 100.0, bad)]).ok
    assert not R.compare_L_numeric([]).ok


# ---------------------------------------------------------------- kit estimate
def test_kit_estimate_passes():
    k = R.kit_default_row()
    c = R.compare_kit_estimate(k["L_thin_winding_pH"])
    assert c.ok, c.text
    # the numbers the docs quote
    assert k["L_thin_wheeler_pH"] == pytest.approx(35.15, abs=0.01)
    assert k["L_thin_winding_pH"] == pytest.approx(35.24, abs=0.01)


@pytest.mark.parametrize("k", [2.0, 0.5, 1000.0])
def test_kit_estimate_fails_on_planted_scale(k):
    L = R.kit_default_row()["L_thin_winding_pH"]
    assert not R.compare_kit_estimate(L * k).ok


def test_kit_estimate_limits_and_invalid():
    assert R.compare_kit_estimate(R.KIT_LESTIM_PH * 1.0999).ok
    assert R.compare_kit_estimate(R.KIT_LESTIM_PH * 0.9001).ok
    assert not R.compare_kit_estimate(R.KIT_LESTIM_PH * 1.1001).ok
    for bad in (math.nan, math.inf, None):
        assert not R.compare_kit_estimate(bad).ok


# ---------------------------------------------------------------- DC resistance
def test_rdc_vs_drawn_passes(rows):
    c = R.compare_Rdc([(r["cell"], r["R_metal_ohm"], r["R_drawn_ohm"]) for r in rows])
    assert c.ok, c.text


def test_rdc_vs_drawn_fails_on_planted_faults():
    m = M.model(ASYM)
    drawn = R.drawn_R(spiral(ASYM))
    assert R.compare_Rdc([("x", m.R_metal, drawn)]).ok
    assert not R.compare_Rdc([("x", m.scaled(kR=2.0).R_metal, drawn)]).ok
    assert not R.compare_Rdc([("x", m.scaled(kR=0.5).R_metal, drawn)]).ok
    assert not R.compare_Rdc([("x", m.R_metal * 1000, drawn)]).ok
    assert R.compare_Rdc([("x", drawn * 1.05, drawn)]).ok
    assert not R.compare_Rdc([("x", drawn * 1.0501, drawn)]).ok
    assert not R.compare_Rdc([("x", math.nan, drawn)]).ok


def test_rdc_includes_vias():
    m = M.model(ASYM)
    assert m.n_vias == len(spiral(ASYM).vias)
    assert m.Rdc == pytest.approx(m.R_metal + m.R_vias)
    assert m.R_vias > 0
    assert M.model(KIT).R_vias == 0


# ---------------------------------------------------------------- ports
def test_ports_follow_geometry():
    g = spiral(ASYM)
    a, b = R.tm1_halves(g)
    assert b > a == 0          # the crossunder is on the LB half of the path
    m = M.model(ASYM)
    assert m.CoxB > m.CoxA
    assert R.compare_ports(m, g).ok
    assert not R.compare_ports(m.swapped(), g).ok


def test_ports_symmetric_geometry():
    """nr = 1 (no crossunder) and nr = 3 (one crossunder per half) are exactly symmetric:
    there a port swap cannot be seen, and the model says so (equal shunts)."""
    for p in (KIT, SpiralParams(w=3.0, s=2.1, d=58.61, nr=3)):
        m = M.model(p)
        g = spiral(p)
        assert m.CoxA == pytest.approx(m.CoxB, rel=1e-9)
        assert R.compare_ports(m, g).ok
    # a model that is asymmetric where the geometry is not fails
    m = M.model(KIT)
    m.CoxA *= 1.1
    assert not R.compare_ports(m, spiral(KIT)).ok


# ---------------------------------------------------------------- model internals
def test_figures_definition():
    f = np.array([2e9, 5e9, 10e9])
    fg = M.figures(ASYM, f)
    z = 1 / M.y_params(ASYM, f)[:, 0, 0]
    w = 2 * np.pi * f
    assert np.allclose(fg["L_pH"], z.imag / w * 1e12)
    assert np.allclose(fg["R_ohm"], z.real)
    assert np.allclose(fg["Q"], z.imag / z.real)
    m = M.model(ASYM)
    srf = fg["srf_GHz"] * 1e9
    assert (1 / m.y(srf * 0.999)[0, 0, 0]).imag > 0 > (1 / m.y(srf * 1.001)[0, 0, 0]).imag
    # at low frequency the one-port is the DC L and R
    lo = M.one_port(m.y(1e6), 1e6)
    assert lo[0][0] == pytest.approx(m.L_dc, rel=1e-3)
    assert lo[1][0] == pytest.approx(m.Rdc, rel=1e-3)


def test_ladder_fit_and_skin_limits():
    for p in (KIT, ASYM):
        m = M.model(p)
        assert m.info["ladder_fit_max_rel_err"] < 0.01
        assert m.Ls > 0 and sum(m.Lk) < 0.2 * m.L_dc
    rho = 0.011 * 3e-6
    assert M.skin_factor(2, 3, rho, 1e6) == pytest.approx(1, abs=1e-6)
    f = 1e13
    delta = M.skin_depth(rho, f)
    assert M.skin_factor(2, 3, rho, f) == pytest.approx(6e-12 / (10e-6 * delta), rel=0.01)


def test_model_rejects_bad_geometry():
    class Seg:
        layer, kind, w = "TopMetal2", "winding", 2.0
        poly = ((0, 0), (10, 0), (10, 2), (0, 2))
        a, b = (0, 1), (math.nan, 1)

    class Geo:
        segments = [Seg()]
        vias = []
    with pytest.raises(M.ModelError):
        M.model_from_geometry(KIT, Geo())


def test_design_for_hits_target():
    for target, kw in ((50.0, dict(w=3.0)), (150.0, dict(w=6.0, nr=1)),
                       (300.0, dict(w=8.0, nr=1)), (600.0, dict(w=6.0, nr=2))):
        p = M.design_for(target, **kw)
        assert M.model(p).L_dc * 1e12 == pytest.approx(target, rel=0.01)
    with pytest.raises(M.ModelError):
        M.design_for(5.0, w=6.0, nr=2)           # below the smallest allowed 2-turn spiral
    with pytest.raises(M.ModelError):
        M.design_for(1e6, w=6.0, nr=2)
    with pytest.raises(M.ModelError):
        M.design_for(math.nan)


# ---------------------------------------------------------------- views
def test_s2p_reads_back_with_skrf(tmp_path):
    import skrf
    path = V.write_s2p(ASYM, tmp_path / "a.s2p", 0.1e9, 40e9, 120)
    nw = skrf.Network(str(path))
    assert nw.z0[0, 0] == pytest.approx(50)
    S = M.s_params(ASYM, nw.f)
    c = R.compare_S(nw.s, S, name="s2p")
    assert c.ok, c.text
    assert nw.f[0] == pytest.approx(0.1e9) and nw.f[-1] == pytest.approx(40e9)
    # port swap in the file: S11 <-> S22
    sw = nw.s.copy()
    sw[:, 0, 0], sw[:, 1, 1] = nw.s[:, 1, 1], nw.s[:, 0, 0]
    assert not R.compare_S(sw, S).ok
    # planted model faults
    m = M.model(ASYM)
    f = nw.f
    for bad in (m.scaled(kL=2.0), m.scaled(kL=0.5), m.scaled(kL=1000.0), m.swapped()):
        assert not R.compare_S(nw.s, M.y_to_s(bad.y(f))).ok
    bad = nw.s.copy()
    bad[3, 0, 1] = np.nan
    assert not R.compare_S(bad, S).ok
    assert not R.compare_S(nw.s[:-1], S).ok


def test_s2p_header_and_errors(tmp_path):
    text = V.s2p_text(ASYM, 1e9, 2e9, 3)
    lines = text.splitlines()
    assert "# Hz S RI R 50" in lines
    assert any(ASYM.cell_name in l for l in lines if l.startswith("!"))
    assert any(M.MODEL_VERSION in l for l in lines if l.startswith("!"))
    for args in ((math.nan, 2e9, 3), (2e9, 1e9, 3), (1e9, 2e9, 1), (0, 1e9, 3), (1e9, 2e9, 2.5)):
        out = tmp_path / "x.s2p"
        with pytest.raises(ValueError):
            V.write_s2p(ASYM, out, *args)
        assert not out.exists()


def test_compare_s_limit():
    S = M.s_params(ASYM, [1e9, 2e9])
    assert R.compare_S(S + 1e-6 * 0.999, S).ok
    assert not R.compare_S(S + 1.001e-6, S).ok


def test_subckt_only_rlc():
    text = V.spice_subckt(ASYM)
    body = [l for l in text.splitlines() if l and not l.startswith("*")]
    assert body[0] == f".subckt {ASYM.cell_name} LA LB sub"
    assert body[-1].startswith(".ends")
    for l in body[1:-1]:
        assert l[0] in "RLC", l
        assert all(math.isfinite(float(x)) for x in l.split()[3:4])


def test_subckt_matches_ngspice(need_kit, tmp_path):
    """Second simulation: the subcircuit in ngspice (.sp) against the Python model."""
    f, S = V.ngspice_s(ASYM, tmp_path / "sp", 0.1e9, 40e9, 60)
    Sp = M.s_params(ASYM, f)
    c = R.compare_S(S, Sp, name="ngspice")
    assert c.ok, c.text
    # swapped ports (LA <-> LB) fail
    assert not R.compare_S(S, M.y_to_s(M.model(ASYM).swapped().y(f))).ok
    # a subckt written from a model with L in nH taken as pH fails
    bad = V.spice_subckt(ASYM, m=M.model(ASYM).scaled(kL=1e-3))
    f2, S2 = V.ngspice_s(ASYM, tmp_path / "bad", 0.1e9, 40e9, 60, subckt=bad)
    assert not R.compare_S(S2, Sp).ok


def test_report_prints_table(rows):
    text = R.table(rows)
    assert all(r["cell"] in text for r in rows)
    assert "SRF" in text
