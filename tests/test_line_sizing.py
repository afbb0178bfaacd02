"""Line sizing (hand analysis): Eq. (5) and its inverse, the tapered drain line, the spiral picks,
bad input as clear errors; and the amplifier's netlists built from it for every size."""
import math

import pytest

from onrung import line_sizing as LS
from onrung.cells import amplifier as A

T3 = LS.Targets(n=3, cin=216.6e-15, cout=80.5e-15, c_port_in=112e-15, c_port_out=20e-15)


@pytest.mark.parametrize("z0,c,f", [(50, 230e-15, 8e9), (100, 95e-15, 8e9), (50, 80e-15, 20e9),
                                    (75, 120e-15, 1e9)])
def test_eq5_inverse_round_trips(z0, c, f):
    L = LS.l_for_z0(z0, c, f)
    assert LS.z0_tsection(L, c, f) == pytest.approx(z0, rel=1e-9)
    assert L >= c * z0 * z0                      # the T-section needs more L than C Z0^2 at f > 0
    assert LS.l_for_z0(z0, c, 1e3) == pytest.approx(c * z0 * z0, rel=1e-6)   # low-f limit


def test_eq5_has_no_section_above_cutoff():
    with pytest.raises(LS.SizingError, match="no T-section"):
        LS.l_for_z0(150, 300e-15, 10e9)          # w C Z0 = 2.8 > 1
    with pytest.raises(LS.SizingError, match="above the section's cutoff"):
        LS.z0_tsection(1e-9, 300e-15, 20e9)


@pytest.mark.parametrize("n", [2, 3, 4, 6])
def test_taper_follows_eq3(n):
    z = LS.drain_impedances(n, 50.0, 100.0)
    assert z[-1] == pytest.approx(50.0) and z[0] == pytest.approx(min(n * 50.0, 100.0))
    y = [1 / x for x in z]
    g = [y[0]] + [y[k] - y[k - 1] for k in range(1, n)]
    assert all(gk > 0 for gk in g)               # Y0dk = Gd1 + ... + Gdk, every Gd positive
    assert len({round(gk, 12) for gk in g[1:]}) <= 1   # the cells after the first share equally
    # with no cap on Z the taper is the textbook one: Z0dk = n Z0 / k
    assert LS.drain_impedances(n, 50.0, 1e9) == pytest.approx([n * 50.0 / k for k in range(1, n + 1)])


def test_sizing_for_three_cells():
    s = LS.size(T3)
    assert [sp.name for sp in s.gate] == ["gate in", "gate 1-2", "gate 2-3", "gate end"]
    assert [sp.name for sp in s.drain] == ["drain rev", "drain 1-2", "drain 2-3", "drain out"]
    for sp in s.gate + s.drain:       # every spiral hits its target inductance (1 pH grid)
        assert sp.L_model == pytest.approx(sp.L_target, abs=1.5e-12), sp.name
        assert sp.params.outer <= LS.OUTER_LIMIT
    # uniform gate line sized on its nodes' C (cell + the two spirals' shunts)
    assert s.L_gate == pytest.approx(LS.l_for_z0(50, max(s.c_gate_node), T3.f_design))
    assert all(c > T3.cin for c in s.c_gate_node)
    # the input half-section carries the port's compensation C_port Z0^2
    assert s.gate[0].L_target == pytest.approx(s.L_gate / 2 + T3.c_port_in * 2500)
    # drain DC enters at the output: the last spirals carry the most and are the widest
    for i, sp in enumerate(s.drain):
        assert sp.params.w * LS.J_TM2 >= i * T3.i_cell - 1e-12, sp.name
    assert (s.r_gl, s.r_dl) == (50.0, 100.0)


@pytest.mark.parametrize("bad,msg", [(dict(n=1), "2 to 6"), (dict(n=7), "2 to 6"),
                                     (dict(n=3.0), "2 to 6"), (dict(cin=-1e-15), "positive"),
                                     (dict(f_design=float("nan")), "positive")])
def test_bad_input_is_a_clear_error(bad, msg):
    with pytest.raises(LS.SizingError, match=msg):
        LS.size(LS.with_(T3, **bad))


def test_unreachable_target_is_a_clear_error():
    """A drain-line section beyond what a spiral of ours reaches is refused, not drawn."""
    with pytest.raises(LS.SizingError, match="not reachable"):
        LS.pick_spiral("drain 1-2", 9e-9, 8e9)
    with pytest.raises(LS.SizingError, match="carrying"):
        LS.pick_spiral("drain out", 150e-12, 8e9, i_dc=0.2)


def test_table_prints_every_section():
    s = LS.size(T3)
    t = LS.table(s)
    for sp in s.gate + s.drain:
        assert sp.params.cell_name in t
    assert "R_GL 50" in t and "R_DL 100" in t


# ---------------------------------------------------------------- the amplifier's netlists
@pytest.mark.parametrize("n", [2, 3, 4, 5, 6])
def test_amplifier_netlists_for_every_size(n):
    p = A.AmpParams(n=n)
    sp, cdl = A.spice(p), A.cdl(p)
    assert f".subckt amp_n{n} rfin rfout vdd en sub" in sp and f".SUBCKT amp_n{n} rfin rfout vdd en sub" in cdl
    body = sp.split(f".subckt amp_n{n}")[1]
    # the gate line's last section and the drain line's are runs (no spiral): n spirals each
    assert body.count(" gain_cell\n") == n and body.count("XLg") == n and body.count("XLd") == n
    assert body.count("XRtg") == n and body.count("XRtd") == n      # every cell on its taps
    assert "XTG gt vgb sub termination_r50" in body and "XB vdd en vgb vcas sub bias" in body
    assert "XCblk rfin gin sub dcblock" in body
    # the same instances in both views (pads are labelled nets: not in the CDL)
    inst = lambda t, s: sorted(l.split()[0] for l in t.split(s)[1].splitlines() if l.startswith("X"))  # noqa: E731
    # (runs are metal: one net in the CDL, a route model in the simulation netlist)
    assert [x for x in inst(sp, f".subckt amp_n{n}") if not x.startswith(("XP", "XR"))] == \
        inst(cdl, f".SUBCKT amp_n{n}")
    assert "XR" not in cdl.split(f".SUBCKT amp_n{n}")[1]
    # every subcircuit the amplifier calls is defined in the file (the pads' views included)
    defined = {l.split()[1] for l in sp.splitlines() if l.lower().startswith(".subckt ")}
    called = {l.split()[-1] for l in body.splitlines() if l.startswith("X")}
    assert called <= defined, called - defined
    assert any(c.startswith("pad_gsg") for c in called)
    # no ideal element inside the amplifier: every instance is a cell of ours
    assert not any(l[:1] in "VILCRE" for l in body.splitlines() if l and not l.startswith("*"))


@pytest.mark.parametrize("n", [1, 7, "3"])
def test_amplifier_size_outside_2_to_6_is_refused(n):
    with pytest.raises(A.AmpError, match="2 to 6"):
        A.AmpParams(n=n)


def test_extracted_view_needs_every_part():
    with pytest.raises(A.AmpError, match="extracted netlists"):
        A.spice(A.AmpParams(), "extracted", {"gain_cell": "x"})
    with pytest.raises(A.AmpError, match="view"):
        A.spice(A.AmpParams(), "layout")
