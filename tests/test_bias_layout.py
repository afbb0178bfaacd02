"""Enable-and-bias cell layout (onrung.cells.bias.layout): the drawing as a pure function,
its kit generators, pins and planted faults (no kit needed); then, with the kit, the clean
cell's sign-off (DRC, LVS with fingers and passive sizes, guard ring, Magic extraction
paired device by device with the schematic) and every planted fault caught.

Kit runs share one module fixture and run in parallel (one tool run per folder under
build/bias/layout/test/).  The bench on the extracted netlist (five corners, schematic
against extracted) is `python -m onrung.cells.bias.layout` (build/bias/layout/clean/).
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from onrung.cells import bias as bc
from onrung.cells import gain_cell as gcm
from onrung.cells.bias import layout as bl
from onrung.magic import script
from tests.conftest import require_kit

P = bc.BiasParams()
RUNS = bl.ROOT / "test"


def _kv(cmd: str) -> dict:
    tok = cmd.split()
    return dict(zip(tok[1::2], tok[2::2]))


# ------------------------------------------------------------------ no kit needed
def test_drawing_is_pure(tmp_path):
    a, b = bl.drawing(P), bl.drawing(P)
    assert a == b
    assert script(a, tmp_path / "x.gds") == script(b, tmp_path / "x.gds")
    assert a.size == bl.cell_size(P)
    w, h = a.size
    assert 60 < w < 110 and 40 < h < 70           # 98.6 x 62.0 um today


def test_every_device_from_the_kit_generators():
    d = bl.drawing(P)
    cmds = [c for _, c in d.gencells]
    kinds = {c.split()[0] for c in cmds}
    assert kinds == {"sg13g2::sg13_lv_nmos", "sg13g2::sg13_lv_pmos", "sg13g2::rppd",
                     "sg13g2::cap_cmim"}
    for c in cmds:
        kv = _kv(c)
        assert kv["doports"] == "0", c
        if "cap_cmim" not in c:
            assert kv["guard"] == "0", c
    # one placed instance per drawn device: 18 MOS (Mpout and Mpref as 9 units), 2 rppd,
    # the MIM row; each placement checked against the measured size in the script
    gens = dict((v, c) for v, c in d.gencells)
    by_kind = {}
    for pl in d.places:
        by_kind.setdefault(gens[pl.gen].split()[0], []).append(pl)
    assert len(by_kind["sg13g2::sg13_lv_pmos"]) == P.pm_m_ref + P.pm_m_out + 3
    assert len(by_kind["sg13g2::sg13_lv_nmos"]) == 6
    assert len(by_kind["sg13g2::rppd"]) == 2 and len(by_kind["sg13g2::cap_cmim"]) == 1
    assert _kv(gens[by_kind["sg13g2::cap_cmim"][0].gen])["nx"] == str(P.cvcas_m)
    text = script(d, "x.gds")
    assert len(re.findall(r"^onrung_place ", text, re.M)) == len(d.places) and "writeall force" in text
    # the finger count the guard check will see equals the schematic's
    fingers = sum(int(_kv(gens[pl.gen])["nf"]) for pl in d.places if "_nmos" in gens[pl.gen]
                  or "_pmos" in gens[pl.gen])
    assert fingers == 55


def test_replica_is_the_gain_cells_cascode():
    """Same generator arguments (finger width, fingers, l, gate side) and orientation
    (CS as drawn, CG flipped) as the gain cell's devices."""
    gc = gcm.GainCellParams()
    bc.check_replica(P, gc)
    pl = bl.plan(P)
    ours = {name: (_kv(pl.devs[name].mos.cmd), pl.devs[name].flipped) for name in ("Mrcs", "Mrcg")}
    from onrung.cells.gain_cell.layout import drawing as gc_drawing
    gd = gc_drawing(gc)
    theirs = {}
    for var, cmd in gd.gencells:
        orient = next(x.orient for x in gd.places if x.gen == var)
        theirs["Mrcs" if var == "g_cs" else "Mrcg"] = (_kv(cmd), orient == "v")
    for name in ("Mrcs", "Mrcg"):
        a, fa = ours[name]
        b, fb = theirs[name]
        assert fa == fb, name
        for k in ("w", "l", "nf", "topc", "botc", "conn_gates", "full_metal"):
            assert float(a[k]) == float(b[k]), (name, k)
        assert int(a["nf"]) == P.rep_ng


def test_mirror_is_common_centroid_and_half_enable_keeps_it():
    for faults, n_out in ((frozenset(), P.pm_m_out), ({"half_enable"}, P.pm_m_out // 2)):
        pl = bl.plan(P, faults)
        order = pl.mirror_order
        assert order == order[::-1]
        assert order.count("ref") == P.pm_m_ref and order.count("out") == n_out
        units = sorted((d for n, d in pl.devs.items() if n.startswith(("Mpout.", "Mpref."))),
                       key=lambda d: d.x)
        cx = lambda ds: sum(d.cx for d in ds) / len(ds)          # noqa: E731
        outs = [d for d in units if d.name.startswith("Mpout")]
        refs = [d for d in units if d.name.startswith("Mpref")]
        assert abs(cx(outs) - cx(refs)) < 1e-6
        assert len({d.y for d in units}) == 1 and not any(d.flipped for d in units)
    assert bl.mirror_order(1, 8) == ["out"] * 4 + ["ref"] + ["out"] * 4


def test_pins_on_their_layers_at_the_cell_edge():
    d = bl.drawing(P)
    w, h = d.size
    labels = {name: (layer, r) for name, layer, r in d.labels}
    assert tuple(labels) == bc.PINS
    order = ["metal1", "metal2", "metal3", "m4", "m5", "metal6", "metal7"]
    lowest = {"vdd": "metal2", "en": "metal2", "vg": "metal3", "vcas": "metal3", "sub": "metal1"}
    for name, (layer, r) in labels.items():
        assert order.index(layer) >= order.index(lowest[name]), (name, layer)
        if name == "sub":
            assert layer == "metal1" and r.x0 < bl.RING_W and r.y0 < bl.RING_W   # on the ring
        else:
            assert min(r.x0, r.y0) <= 1e-9 or r.x1 >= w - 1e-9 or r.y1 >= h - 1e-9, name
    texts = {name for name, _, _ in d.texts}
    assert {"gref", "pg", "rsw", "rmid", "enb"} <= texts      # the bench probes xb.gref, xb.pg


def test_faults_change_only_the_drawing_and_unknown_fault_is_refused():
    base = bl.drawing(P)
    for f in bl.FAULTS:
        assert bl.drawing(P, {f}) != base, f
    assert "sub" in [n for n, _, _ in bl.drawing(P, {"no_ring"}).labels]
    assert len(bl.drawing(P, {"half_enable"}).places) == len(base.places) - P.pm_m_out // 2
    with pytest.raises(ValueError, match="unknown fault"):
        bl.drawing(P, {"melted"})
    # the schematic (CDL) is the design's whatever the fault: build_gds renders cdl_subckt(p)
    assert "m=8" in bc.cdl_subckt(P).split("MMpout")[1].splitlines()[0]


@pytest.mark.parametrize("kw, msg", [(dict(pu_w=0.5), "finger widths"),
                                     (dict(cvcas_m=0), "cvcas_m"),
                                     (dict(drv_wn=5.001, drv_ng=2), "grid")])
def test_layout_refuses_what_it_cannot_draw(kw, msg):
    with pytest.raises(ValueError, match=msg):
        bl.plan(P.with_(**kw))


#: another size (narrow replica, fewer and narrower units, single-finger switches, 2 MIMs)
OTHER = P.with_(pm_m_out=6, rep_ng=2, cvcas_m=2, riso_l=3.0, rref_l=10.0, pm_ng=2, sw_ng=1,
                drv_ng=1)


@pytest.mark.parametrize("p", [P, OTHER])
def test_trunks_keep_their_spacing(p):
    """Metal4 trunks of different nets never come closer than 0.6 um where they run side
    by side (a narrow replica once put the gref and vcas trunks on top of each other)."""
    pl = bl.plan(p)
    assert pl.mirror_order == bl.mirror_order(p.pm_m_ref, p.pm_m_out)
    tr = list(pl.anchors["trunks"].items())
    for i, (a, (xa, a0, a1)) in enumerate(tr):
        for b, (xb, b0, b1) in tr[i + 1:]:
            if a0 <= b1 and b0 <= a1:
                assert abs(xa - xb) >= bl.TRACK_W + 0.6 - 1e-9, (a, b)


def _fake_pex(p: bc.BiasParams) -> str:
    """The schematic written the way pex_reduce writes a layout: XD/XP names, one line per
    unit of an m > 1 device, some devices drawn the other way round."""
    out = [".subckt bias vdd en vg vcas sub"]
    for i, line in enumerate(l for l in bc.spice_subckt(p).splitlines() if l.startswith("X")):
        tok = line.split()
        m = int(re.search(r"\bm=(\d+)", line).group(1))
        nets = [t for t in tok[1:] if "=" not in t]
        kv = [t for t in tok[1:] if "=" in t and not t.startswith("m=")]
        for u in range(m):
            n = list(nets)
            if n[-1].startswith("sg13") and (i + u) % 2:
                n[0], n[2] = n[2], n[0]
            extra = " ad=1e-12 as=2e-12" if n[-1].startswith("sg13") else ""
            out.append(f"X{'D' if n[-1].startswith('sg13') else 'P'}{i}_{u} " + " ".join(n)
                       + " " + " ".join(kv) + " m=1" + extra)
    return "\n".join(out + ["CP0 gref sub 1f", ".ends bias"]) + "\n"


def test_extracted_devices_are_paired_with_the_schematic():
    text, rows, problems = bl.compare_extracted(_fake_pex(P), P)
    assert problems == []
    assert {r["device"] for r in rows} == {l.split()[0][1:] for l in bc.spice_subckt(P).splitlines()
                                           if l.startswith("X")}
    names = [l.split()[0] for l in text.splitlines() if l.startswith("X")]
    assert "XMrcs" in names and "XMpref" in names and names.count("XMpout") == 1
    assert sum(n.startswith("XMpout") for n in names) == P.pm_m_out
    rcs = next(l for l in text.splitlines() if l.startswith("XMrcs "))
    assert rcs.split()[1:5] == ["rmid", "gref", "sub", "sub"]          # schematic way round
    # a unit missing, and a device of the wrong width, are problems
    lines = _fake_pex(P).splitlines()
    unit = next(l for l in lines if "sg13_lv_pmos w=20.0u l=0.5u" in l and "gref" in l)
    short = "\n".join(l for l in lines if l != unit)
    assert any("Mpout" in x for x in bl.compare_extracted(short, P)[2])
    wide = _fake_pex(P).replace("w=1.0u l=0.13u ng=1", "w=2.0u l=0.13u ng=1", 1)
    assert bl.compare_extracted(wide, P)[2]


# ------------------------------------------------------------------ kit needed
CASES = ("clean", "short", "spacing", "no_ring", "half_enable", "other")


@pytest.fixture(scope="module")
def runs():
    """Every build and check of this module, in parallel: name -> results."""
    require_kit("magic", "klayout-python")
    from onrung.signoff.drc import run_drc
    from onrung.signoff.guard_ring import check_guard_ring
    from onrung.signoff.lvs import run_lvs

    def build(name):
        if name == "other":
            return bl.build_gds(OTHER, RUNS / name / "gds")
        faults = frozenset() if name == "clean" else frozenset({name})
        return bl.build_gds(P, RUNS / name / "gds", faults)

    with ThreadPoolExecutor(len(CASES)) as ex:
        lr = dict(zip(CASES, ex.map(build, CASES)))
    jobs = {("clean", "drc"): (run_drc, lr["clean"].gds, bc.CELL, RUNS / "clean" / "drc"),
            ("spacing", "drc"): (run_drc, lr["spacing"].gds, bc.CELL, RUNS / "spacing" / "drc"),
            ("other", "drc"): (run_drc, lr["other"].gds, bc.CELL, RUNS / "other" / "drc"),
            ("clean", "pex"): (bl.extract_view, lr["clean"], P, RUNS / "clean", False)}
    for name in ("clean", "short", "half_enable", "other"):
        jobs[(name, "lvs")] = (run_lvs, lr[name].gds, lr[name].cdl, bc.CELL, RUNS / name / "lvs")
    for name in ("clean", "no_ring", "other"):
        jobs[(name, "guard")] = (check_guard_ring, lr[name].gds, bc.CELL)
    with ThreadPoolExecutor(8) as ex:
        fut = {k: ex.submit(*v) for k, v in jobs.items()}
        out = {k: f.result() for k, f in fut.items()}
    out["layout"] = lr
    return out


def test_clean_cell_signs_off(runs):
    d = runs[("clean", "drc")]
    assert d.count == 0, d.summary()
    v = runs[("clean", "lvs")]
    assert v.match, v.summary()
    by = {x.get("schematic"): x for x in v.devices}
    assert by["MPOUT"]["layout_parts"] == P.pm_m_out * P.pm_ng       # fingers, merged units
    assert by["MRCS"]["layout_parts"] == P.rep_ng
    g = runs[("clean", "guard")]
    assert g.ok and g.stats["gates"] == 55, g.summary()
    assert runs["layout"]["clean"].size_um == bl.cell_size(P)


def test_other_size_signs_off(runs):
    assert runs[("other", "drc")].count == 0, runs[("other", "drc")].summary()
    assert runs[("other", "lvs")].match, runs[("other", "lvs")].summary()
    g = runs[("other", "guard")]
    assert g.ok and g.stats["gates"] == 26, g.summary()


def test_extracted_netlist_holds_the_schematics_devices(runs):
    x = runs[("clean", "pex")]
    assert x["problems"] == [], x["problems"]
    sizes = {r["device"]: r for r in x["rows"]}
    assert len(sizes["Mpout"]["extracted"]) == P.pm_m_out
    assert sizes["Cvcas"]["extracted"] == [{"w": pytest.approx(P.cvcas_w * 1e-6),
                                            "l": pytest.approx(P.cvcas_l * 1e-6)}] * P.cvcas_m
    text = x["netlist"].read_text()
    assert re.search(r"^XMrcs rmid gref sub sub sg13_lv_nmos w=20\.0000u l=0\.1300u ng=4 ", text, re.M)
    assert "rfmode" not in text
    assert re.search(r"^\.subckt bias vdd en vg vcas sub$", text, re.M)


def test_short_fails_lvs(runs):
    v = runs[("short", "lvs")]
    assert not v.match and any("RSW" in r or "SUB" in r for r in v.reasons), v.summary()
    assert runs["layout"]["short"].cdl.read_text() == runs["layout"]["clean"].cdl.read_text()


def test_spacing_fails_drc(runs):
    d = runs[("spacing", "drc")]
    assert d.count > 0 and "M1.b" in d.per_rule, d.summary()


def test_no_ring_fails_the_guard_check(runs):
    g = runs[("no_ring", "guard")]
    assert not g.ok and any("ring" in r for r in g.reasons), g.summary()


def test_half_enable_fails_lvs(runs):
    v = runs[("half_enable", "lvs")]
    assert not v.match, v.summary()
    assert any("MPOUT" in r and "fingers" in r for r in v.reasons), v.reasons
