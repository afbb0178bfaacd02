"""Flow steps of the input DC block (``python -m onrung.flow dcblock``, ``fault-dcblock_short``):
layout, DRC, LVS (cap_cmim w/l/m compared by us), extraction, the bench at the table's
corners on both views, and the C check (the kit's C per area at the corner)."""
from __future__ import annotations

import time
from pathlib import Path

from onrung import magic, results
from onrung.cells.dcblock import CELL, PINS, DcBlockParams, cdl_subckt, spice_subckt
from onrung.cells.dcblock import bench
from onrung.cells.dcblock.layout import drawing
from onrung.cells.termination import mim_c
from onrung.gates import gate

REPO = Path(__file__).resolve().parents[3]
BUILD = REPO / "build"
BLOCK = "dcblock"
STEPS = ("layout", "drc", "lvs", "extraction", "check c_formula")
FAULTS = {"dcblock_short": "short"}


def required(faults: bool = True) -> list[str]:
    return [f"{BLOCK} {s}" for s in STEPS] + (
        [f"{BLOCK} fault {f} caught" for f in FAULTS.values()] if faults else [])


def fault_record(name: str) -> tuple[str, str]:
    return BLOCK, f"fault {FAULTS[name]} caught"


def build_gds(p: DcBlockParams, run_dir: Path, faults=frozenset()) -> magic.LayoutRun:
    return magic.build(drawing(p, faults), cdl_subckt(p), run_dir, faults)


def step() -> bool:
    from onrung.cells.termination.steps import _kit_corner_values
    from onrung.signoff.drc import run_drc
    from onrung.signoff.extract import extract
    from onrung.signoff.lvs import run_lvs
    for s in STEPS:
        results.placeholder(BLOCK, s)
    cond = bench.Conditions.from_spec()
    p = cond.params()
    root = BUILD / BLOCK
    lay = build_gds(p, root / "layout")
    w, h = lay.size_um
    ok = results.signoff(BLOCK, "layout", True, f"{w:.1f} x {h:.1f} um; {p.nx} x {p.ny} MIM "
                         f"30 x 30 um, {p.c_drawn * 1e12:.2f} pF", lay.seconds)
    d = run_drc(lay.gds, CELL, root / "layout" / "drc")
    ok &= results.signoff(BLOCK, "drc", d.clean, f"{d.count} violations"
                          + ("" if d.clean else f" {d.per_rule}"), d.seconds)
    v = run_lvs(lay.gds, lay.cdl, CELL, root / "layout" / "lvs")
    ok &= results.signoff(BLOCK, "lvs", v.match, f"match {v.counts}" if v.match else
                          "MISMATCH: " + "; ".join(v.reasons[:4]), v.seconds)
    t0 = time.monotonic()
    px = extract(lay.run_dir, CELL, PINS, root / "pex", variants={"": {}})
    want = [["cap_cmim", 30.0, 30.0]] * p.n_mim
    same = px.summary["passives"] == want
    ok &= results.signoff(BLOCK, "extraction", same, f"{p.n_mim} MIMs as drawn, pin C fF "
                          f"{px.summary['c_total_fF']}" if same else
                          f"extracted {px.summary['passives']} != {want}", time.monotonic() - t0,
                          netlist=str(px.netlist))
    t0 = time.monotonic()
    kitv = _kit_corner_values()
    worst = []
    for view, net in (("schematic", spice_subckt(p)), ("extracted", px.text())):
        figs = bench.run_corners(net, root / "sim", cond, view=view)
        for corner, f in figs.items():
            results.write(BLOCK, view, corner, f, seconds=round(time.monotonic() - t0, 2),
                          conditions=cond.record(corner))
            print(f"{BLOCK} {view:10s} {corner:7s}: C {f['c_pF']:.3f} pF, "
                  + ", ".join(f"|Z| {f[f'x_{g:g}g']:.2f} ohm at {g:g} GHz" for g in cond.freqs_GHz)
                  + f", shunt a {f['c_a_fF']:.1f} fF, b {f['c_b_fF']:.1f} fF")
            formula = mim_c(p.n_mim, carea=kitv[cond.corner_defs[corner]["cap"]])
            worst.append((f["c_pF"] * 1e-12 / formula - 1, f"{view} {corner}"))
    g = gate("dcblock.c_formula")
    rel, where = max(worst, key=lambda t: abs(t[0]))
    ok &= results.signoff(BLOCK, "check c_formula", all(g.passes(x) for x, _ in worst),
                          f"C / (n x 900 um2 x C per area + perimeter) - 1, worst {rel:+.2%} "
                          f"({where}) (gate {g.limit_text()})", time.monotonic() - t0)
    return ok


def fault(name: str) -> bool:
    from onrung.signoff.lvs import run_lvs
    t0 = time.monotonic()
    p = bench.Conditions.from_spec().params()
    run = BUILD / "faults" / name
    lay = build_gds(p, run / "layout", faults={FAULTS[name]})
    v = run_lvs(lay.gds, lay.cdl, CELL, run / "lvs")
    caught = not v.match
    detail = "LVS " + ("match (NOT caught)" if v.match else "mismatch: " + "; ".join(v.reasons[:2]))
    return results.signoff(BLOCK, f"fault {FAULTS[name]} caught", caught, detail,
                           time.monotonic() - t0)
