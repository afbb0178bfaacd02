"""Flow steps of the line terminations (``python -m onrung.flow termination``, faults).

For each termination block of the spec table (``term_gate``, ``term_drain``; its r_ohm
sizes the cell), in its own run folder ``build/<block>/``:

  layout      Magic draws the cell (rppd + MIM array + ring) -> GDS, CDL
  drc, lvs    the kit decks (LVS: rppd w/l/b and cap_cmim w/l/m compared by us)
  extraction  Magic C extraction; the extracted devices must be the schematic's
  sims        the bench at the table's corners, schematic and extracted views
  checks      every figure against a second computation (gates term.*):
              R against the kit's rppd formula at the run's res corner, the AC ground's C
              against area x the kit's C per area, and Z(f) against R + 1/(j w C)

Faults: ``term_narrow`` (the resistor drawn at half width: its R row must fail on the
extracted view) and ``term_short`` (Metal2 across the resistor: LVS must fail).
"""
from __future__ import annotations

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from onrung import kit, magic, results, spec as spec_mod
from onrung.cells.termination import (CAREA, PINS, TerminationParams, cdl_subckt, mim_c, rppd_r,
                                      spice_subckt)
from onrung.cells.termination import bench
from onrung.cells.termination.layout import drawing
from onrung.gates import gate

REPO = Path(__file__).resolve().parents[3]
BUILD = REPO / "build"
BLOCKS = bench.BLOCKS
STEPS = ("layout", "drc", "lvs", "extraction", "check r_formula", "check c_formula",
         "check z_rc")
FAULTS = {"term_narrow": ("term_gate", "narrow"), "term_short": ("term_gate", "short")}


def required(faults: bool = True) -> list[str]:
    """Sign-off records the checker needs from these steps."""
    req = [f"{b} {s}" for b in BLOCKS for s in STEPS]
    if faults:
        req += [f"{FAULTS[f][0]} fault {FAULTS[f][1]} caught" for f in FAULTS]
    return req


def build_gds(p: TerminationParams, run_dir: Path, faults=frozenset()) -> magic.LayoutRun:
    return magic.build(drawing(p, faults), cdl_subckt(p), run_dir, faults)


def _kit_corner_values() -> dict:
    """rppd sheet resistance and MIM area capacitance per corner library, read from the kit's
    corner files (the second computation's inputs; not the model the simulator runs)."""
    d = kit.kit_dir() / "libs.tech" / "ngspice" / "models"
    out = {}
    text = (d / "cornerRES.lib").read_text()
    for m in re.finditer(r"^\.LIB\s+(\S+)(.*?)^\.ENDL", text, re.M | re.S):
        v = re.search(r"rsh_rppd\s*=\s*([0-9.eE+-]+)", m.group(2))
        if v:
            out[m.group(1)] = float(v.group(1))
    text = (d / "cornerCAP.lib").read_text()
    for m in re.finditer(r"^\.LIB\s+(\S+)(.*?)^\.ENDL", text, re.M | re.S):
        v = re.search(r"cap_carea\s*=\s*([0-9.eE*+-]+)", m.group(2))
        if v:
            out[m.group(1)] = float(eval(v.group(1), {"__builtins__": {}}))   # e.g. 0.9*1.5E-15
    return out


def checks(p: TerminationParams, figs: dict, cond: bench.Conditions, kitv: dict) -> dict:
    """Per corner: the figures against a second computation.  Returns name -> (worst value,
    detail), the value being what its gate judges."""
    r_rel, c_rel, z_rel = [], [], []
    for corner, f in figs.items():
        cd = cond.corner_defs[corner]
        r_formula = rppd_r(p.w, p.l, rsh=kitv[cd["res"]])
        r_rel.append((f["r_ohm"] / r_formula - 1, corner, r_formula))
        c_formula = mim_c(p.n_mim, carea=kitv[cd["cap"]])
        c_rel.append((f["c_pF"] * 1e-12 / c_formula - 1, corner, c_formula))
        for fg in cond.freqs_GHz:
            w = 2 * math.pi * fg * 1e9
            z_rc = f["r_ohm"] + 1 / (1j * w * f["c_pF"] * 1e-12)
            z = f[f"z_{fg:g}g"] * np.exp(1j * math.radians(f[f"ph_{fg:g}g"]))
            z_rel.append((abs(z - z_rc) / cond.r_ohm, f"{corner} {fg:g} GHz", z_rc))

    def worst(xs):
        return max(xs, key=lambda t: abs(t[0]))
    r, c, z = worst(r_rel), worst(c_rel), worst(z_rel)
    return {"r_formula": (r[0], f"R / kit rppd formula - 1, worst {r[0]:+.2%} at {r[1]} "
                                f"(formula {r[2]:.2f} ohm)"),
            "c_formula": (c[0], f"C / (n x 30x30 um x C per area + perimeter) - 1, worst "
                                f"{c[0]:+.2%} at {c[1]} (formula {c[2] * 1e12:.3f} pF)"),
            "z_rc": (z[0], f"|Z - (R + 1/jwC)| / R, worst {z[0]:.2%} at {z[1]}")}


def run_block(block: str) -> bool:
    """Layout, sign-off, extraction, sims and checks of one termination block."""
    from onrung.signoff.drc import run_drc
    from onrung.signoff.extract import extract
    from onrung.signoff.lvs import run_lvs
    cond = bench.Conditions.from_spec(block)
    p = cond.params()
    root = BUILD / block
    ok = True
    lay = build_gds(p, root / "layout")
    w, h = lay.size_um
    results.signoff(block, "layout", True, f"{p.cell}: {w:.1f} x {h:.1f} um; rppd w {p.w} l {p.l} "
                    f"um, {p.nx} x {p.ny} MIM 30 x 30 um", lay.seconds)
    d = run_drc(lay.gds, lay.cell, root / "layout" / "drc")
    ok &= results.signoff(block, "drc", d.clean, f"{d.count} violations"
                          + ("" if d.clean else f" {d.per_rule}"), d.seconds)
    v = run_lvs(lay.gds, lay.cdl, lay.cell, root / "layout" / "lvs")
    sizes = {x["schematic"]: x.get("layout_params") for x in v.devices}
    ok &= results.signoff(block, "lvs", v.match, f"match {v.counts}, sizes {sizes}" if v.match
                          else "MISMATCH: " + "; ".join(v.reasons[:4]), v.seconds)
    t0 = time.monotonic()
    px = extract(lay.run_dir, lay.cell, PINS, root / "pex", variants={"": {}})
    want = sorted([["cap_cmim", 30.0, 30.0]] * p.n_mim + [["rppd", p.w, p.l]])
    got = px.summary["passives"]
    same = got == want
    ok &= results.signoff(block, "extraction", same,
                          f"{len(got)} devices as drawn, pin C fF {px.summary['c_total_fF']}" if same
                          else f"extracted devices {got} != schematic {want}",
                          time.monotonic() - t0, netlist=str(px.netlist))
    t0 = time.monotonic()
    kitv = _kit_corner_values()
    found: dict = {}
    for view, net in (("schematic", spice_subckt(p)), ("extracted", px.text())):
        figs = bench.run_corners(net, root / "sim", cond, view=view)
        for corner, f in figs.items():
            results.write(block, view, corner, f, seconds=round(time.monotonic() - t0, 2),
                          conditions=cond.record(corner))
            print(f"{block} {view:10s} {corner:7s}: R {f['r_ohm']:.2f} ohm ({f['r_dev']:+.1f} %), "
                  + ", ".join(f"|Z| {f[f'z_{g:g}g']:.2f} ohm {f[f'ph_{g:g}g']:+.1f} deg at {g:g} GHz"
                              for g in cond.freqs_GHz) + f", C {f['c_pF']:.3f} pF")
        for name, (val, detail) in checks(p, figs, cond, kitv).items():
            found.setdefault(name, []).append((val, f"{view}: {detail}"))
    for name, vals in found.items():
        g = gate(f"term.{name}")
        good = all(g.passes(v) for v, _ in vals)
        ok &= results.signoff(block, f"check {name}", good, "; ".join(d for _, d in vals)
                              + f" (gate {g.limit_text()})", time.monotonic() - t0)
    return ok


def step() -> bool:
    """Both termination blocks, in parallel."""
    for b in BLOCKS:
        for s in STEPS:
            results.placeholder(b, s)
    with ThreadPoolExecutor(max_workers=len(BLOCKS)) as ex:
        return all(ex.map(run_block, BLOCKS))


def fault(name: str) -> bool:
    """One planted fault; True when the check it targets catches it."""
    from onrung.signoff.extract import extract
    from onrung.signoff.lvs import run_lvs
    block, f = FAULTS[name]
    t0 = time.monotonic()
    cond = bench.Conditions.from_spec(block)
    p = cond.params()
    run = BUILD / "faults" / name
    lay = build_gds(p, run / "layout", faults={f})
    if f == "narrow":
        px = extract(lay.run_dir, lay.cell, PINS, run / "pex", variants={"": {}})
        fig = bench.run_corners(px.text(), run / "sim", cond, view="extracted", corners=("tt",))["tt"]
        row = spec_mod.load().row(f"{block}.r")
        caught = not row.passes(fig["r_dev"])
        detail = f"resistor at half width -> R {fig['r_ohm']:.1f} ohm, r_dev {fig['r_dev']:+.1f} % " \
                 f"vs {row.limit_text()}"
    else:
        v = run_lvs(lay.gds, lay.cdl, lay.cell, run / "lvs")
        caught = not v.match
        detail = "LVS " + ("match (NOT caught)" if v.match else "mismatch: " + "; ".join(v.reasons[:2]))
    return results.signoff(block, f"fault {f} caught", caught, detail, time.monotonic() - t0)


def fault_record(name: str) -> tuple[str, str]:
    """(block, step) of the sign-off record a fault writes."""
    block, f = FAULTS[name]
    return block, f"fault {f} caught"
