"""Flow steps of the enable-and-bias cell.

  bias-sim      the bench (bias cell + gate termination + the table's ``cells`` gain cells)
                at the table's corners, schematic view; the independent checks (gates bias.*)
  bias-mc       fixed-seed mismatch Monte Carlo (samples and seed from the table)
  bias-layout   Magic layout, kit DRC, kit LVS (our verdict: fingers, rppd and MIM sizes),
                guard-ring check, Magic extraction (devices must be the schematic's), and the
                bench at the table's corners on the extracted view
  fault-bias_*  planted faults: the enable current source at half width and the mirror ratio
                off by 2 (netlist faults: a bias row must fail), and layout faults (short ->
                LVS, spacing -> DRC, no_ring -> guard check, half_enable -> LVS)

Run folders: build/bias/{schematic,extracted,mc,layout,pex}/..., build/faults/<fault>/...
"""
from __future__ import annotations

import time
from pathlib import Path

from onrung import results
from onrung.cells import bias as bc
from onrung.cells.bias import bench
from onrung.gates import gate

REPO = Path(__file__).resolve().parents[3]
BUILD = REPO / "build"
BLOCK = "bias"
P = bc.BiasParams()
SIM_STEPS = ("check mirror", "check settle_est", "check gm_op")
LAYOUT_STEPS = ("layout", "drc", "lvs", "guard ring", "extraction") + tuple(
    f"{s} extracted" for s in SIM_STEPS)
#: netlist faults: the design's parameters with one wrong (the bench judges it as the design)
NETLIST_FAULTS = {"bias_enable_half": ("enable current source at half width",
                                       dict(pm_m_out=P.pm_m_out // 2)),
                  "bias_ratio": ("mirror ratio off by 2 (replica with twice the fingers)",
                                 dict(rep_ng=P.rep_ng * 2))}
LAYOUT_FAULTS = {"bias_short": "short", "bias_spacing": "spacing", "bias_no_ring": "no_ring",
                 "bias_half_enable": "half_enable"}
FAULTS = tuple(NETLIST_FAULTS) + tuple(LAYOUT_FAULTS)


def required(faults: bool = True) -> list[str]:
    req = [f"{BLOCK} {s}" for s in SIM_STEPS + LAYOUT_STEPS]
    if faults:
        req += [f"{BLOCK} fault {f[5:]} caught" for f in FAULTS]
    return req


def _write(view: str, figs: dict, cond: bench.Conditions, seconds: float) -> None:
    for corner, f in figs.items():
        results.write(BLOCK, view, corner, f, seconds=round(seconds, 2), conditions=cond.record(corner))
    print(bench.report(figs, cond))


def checks(figs: dict) -> dict:
    """The bench's figures against second computations, worst over the runs: the cells' Id
    against Iref x the mirror ratios, the enable settling against the first-order estimate,
    in-situ gm against the operating point's cascode gm."""
    mirror = max(((abs(f["ratio_err"]), k, "cell Id / (Iref x finger ratio) - 1")
                  for k, f in figs.items()), key=lambda t: t[0])
    pm = max(((abs(f["pm_ratio_err"]), k) for k, f in figs.items()), key=lambda t: t[0])
    settle = max(((f["t_settle_ns"] / f["t_est_ns"], k) for k, f in figs.items()),
                 key=lambda t: abs(t[0] - 1))
    gmop = max(((max(abs(g / o - 1) for g, o in zip(f["gm_mS"], f["gm_op_mS"])), k)
                for k, f in figs.items()), key=lambda t: t[0])
    return {"mirror": ([("bias.mirror_rel", mirror[0]), ("bias.pm_mirror_rel", pm[0])],
                       f"|cell Id / (Iref x {P.cell_ratio(bench.gcell.GainCellParams()):g}) - 1| "
                       f"worst {mirror[0]:.2%} ({mirror[1]}); |Iref / (Iref0 x {P.pm_ratio:g}) - 1| "
                       f"worst {pm[0]:.2%} ({pm[1]})"),
            "settle_est": ([("bias.settle_vs_est", settle[0])],
                           f"simulated / estimated enable settling {settle[0]:.2f} ({settle[1]})"),
            "gm_op": ([("bias.gm_vs_op", gmop[0])],
                      f"|Re Y21 / cascode gm from the op - 1| worst {gmop[0]:.2%} ({gmop[1]})")}


def _record_checks(figs_by_view: dict, t0: float, suffix: str = "") -> bool:
    ok = True
    found: dict = {}
    for view, figs in figs_by_view.items():
        for name, (vals, detail) in checks(figs).items():
            found.setdefault(name, []).append((vals, f"{view}: {detail}"))
    for name, items in found.items():
        good = all(gate(g).passes(v) for vals, _ in items for g, v in vals)
        gates = sorted({g for vals, _ in items for g, _ in vals})
        ok &= results.signoff(BLOCK, f"check {name}{suffix}", good, "; ".join(d for _, d in items)
                              + " (gates " + ", ".join(f"{g} {gate(g).limit_text()}" for g in gates)
                              + ")", time.monotonic() - t0)
    return ok


def sim() -> bool:
    """Schematic view at the table's corners, and the independent checks."""
    for s in SIM_STEPS:
        results.placeholder(BLOCK, s)
    t0 = time.monotonic()
    cond = bench.Conditions.from_spec()
    figs = bench.run_corners(P, BUILD / "bias" / "schematic", cond=cond)
    _write("schematic", figs, cond, time.monotonic() - t0)
    return _record_checks({"schematic": figs}, t0)


def mc() -> bool:
    t0 = time.monotonic()
    cond = bench.Conditions.from_spec()
    if cond.mc["view"] != "schematic":
        raise ValueError(f"bias Monte Carlo on view {cond.mc['view']!r}: only schematic is wired")
    samples = bench.run_mc(P, BUILD / "bias" / "mc", cond=cond)
    corner = f"mc_{cond.mc['corner']}"
    results.write(BLOCK, cond.mc["view"], corner, samples, seconds=round(time.monotonic() - t0, 2),
                  conditions=cond.record(corner), mc=cond.mc)
    for k in ("id_cell_min_mA", "id_cell_max_mA", "gm_min_mS", "i_vdd_on_mA", "t_settle_ns"):
        st = bench.stats(samples, k)
        print(f"bias mc {k:16s} mean {st['mean']:.4g} sd {st['sd']:.3g} min {st['min']:.4g} "
              f"max {st['max']:.4g}")
    print(f"({time.monotonic() - t0:.1f} s, {len(samples)} samples)")
    return True


def layout() -> bool:
    """Layout and sign-off (onrung.cells.bias.layout.signoff: DRC, LVS, guard ring and the
    extraction paired device by device with the schematic), then the bench at the table's
    corners on the extracted view, and the independent checks on it."""
    from onrung.cells.bias import layout as bl
    for s in LAYOUT_STEPS:
        results.placeholder(BLOCK, s)
    t0 = time.monotonic()
    out = bl.signoff(P, root=BUILD / "bias" / "layout", steps=("drc", "lvs", "guard", "pex"))
    w, h = out["size_um"]
    ok = results.signoff(BLOCK, "layout", True, f"{w:.1f} x {h:.1f} um, GDS written",
                         out["layout_s"])
    d, v, g, x = out["drc"], out["lvs"], out["guard"], out["pex"]
    ok &= results.signoff(BLOCK, "drc", d["clean"], f"{d['count']} violations"
                          + ("" if d["clean"] else f" {d['per_rule']}"), d["seconds"])
    ok &= results.signoff(BLOCK, "lvs", v["match"], f"match {v['counts']}" if v["match"] else
                          "MISMATCH: " + "; ".join(v["reasons"][:4]), v["seconds"])
    ok &= results.signoff(BLOCK, "guard ring", g["ok"], f"OK {g['stats']}" if g["ok"] else
                          "; ".join(g["reasons"]), 0.0)
    ok &= results.signoff(BLOCK, "extraction", x["devices_match"],
                          f"{len(x['rows'])} schematic devices, each matched by its extracted "
                          f"units; pin R ohm {x['series_r_ohm']}; pin C fF {x['c_total_fF']}"
                          if x["devices_match"] else "; ".join(x["problems"][:4]),
                          time.monotonic() - t0, netlist=x["netlist"])
    if not x["devices_match"]:
        return False
    t0 = time.monotonic()
    cond = bench.Conditions.from_spec()
    figs = bench.run_corners(P, BUILD / "bias" / "extracted", cond=cond,
                             bias_netlist=Path(x["netlist"]).read_text())
    _write("extracted", figs, cond, time.monotonic() - t0)
    ok &= _record_checks({"extracted": figs}, t0, suffix=" extracted")
    return ok


def fault(name: str) -> bool:
    t0 = time.monotonic()
    run = BUILD / "faults" / name
    if name in NETLIST_FAULTS:
        what, kw = NETLIST_FAULTS[name]
        from onrung import spec as spec_mod
        cond = bench.Conditions.from_spec()
        figs = bench.run_corners(P, run, cond=cond, bias_netlist=bc.spice_subckt(P.with_(**kw)))
        rows = [r for r in spec_mod.load().block_rows(BLOCK) if r.binding]
        failed = sorted({f"{r.name} at {c}" for c, f in figs.items() for r in rows
                         if not r.passes(f.get(r.figure))})
        caught = bool(failed)
        detail = f"{what}: " + ("; ".join(failed[:5]) if failed else "every row still met (NOT caught)")
    else:
        from onrung.cells.bias.layout import build_gds
        f = LAYOUT_FAULTS[name]
        lay = build_gds(P, run / "layout", faults={f})
        if f == "spacing":
            from onrung.signoff.drc import run_drc
            r = run_drc(lay.gds, lay.cell, run / "drc")
            caught, detail = not r.clean, f"DRC {r.count} violations {r.per_rule}"
        elif f == "no_ring":
            from onrung.signoff.guard_ring import check_guard_ring
            r = check_guard_ring(lay.gds, lay.cell)
            caught = not r.ok
            detail = "guard check " + ("OK (NOT caught)" if r.ok else "fails: " + "; ".join(r.reasons[:2]))
        else:
            from onrung.signoff.lvs import run_lvs
            r = run_lvs(lay.gds, lay.cdl, lay.cell, run / "lvs")
            caught = not r.match
            detail = "LVS " + ("match (NOT caught)" if r.match else "mismatch: " + "; ".join(r.reasons[:2]))
    return results.signoff(BLOCK, f"fault {name[5:]} caught", caught, detail, time.monotonic() - t0)


def fault_record(name: str) -> tuple[str, str]:
    """(block, step) of the sign-off record a fault writes."""
    if name not in FAULTS:
        raise KeyError(name)
    return BLOCK, f"fault {name[5:]} caught"
