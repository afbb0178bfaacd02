"""The flow for the default design (today: the gain cell), one step per command.

    python -m onrung.flow <step>

Steps (the Makefile chains them; each writes its result under build/results/):
  layout         Magic draws the cell -> GDS (build/gain_cell/layout/)
  drc            kit KLayout DRC, full deck without density
  lvs            kit KLayout LVS (deep) against the generated CDL
  guard          the project's guard-ring check
  extract        Magic C extraction (+ extresist pin resistance) -> extracted netlist
  sim            schematic bench at tt/ss/ff
  mc             schematic mismatch Monte Carlo (10 samples, seeds 1..10)
  sim-extracted  extracted netlist, same bench, same corners
  fault-<name>   one planted fault: mis_size, short, open, spacing, no_ring
  check          the checker's table (exit 1 on a miss)

Every step is timed; the seconds go with its result.
"""
from __future__ import annotations

import sys
import time
import traceback
from pathlib import Path

from onrung import kit, results
from onrung.cells import gain_cell as gc

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"
P = gc.GainCellParams()
LAYOUT_DIR = BUILD / "gain_cell" / "layout"
PEX_DIR = BUILD / "gain_cell" / "pex"
SIM_DIR = BUILD / "gain_cell" / "sim"
MC_SAMPLES, MC_SEED = 10, 1
#: pins whose extracted metal resistance is added to the re-simulated netlist;
#: in/vcas are left out: their extracted path is mostly gate poly, which the
#: kit's rfmode=1 model already charges (it would count twice)
SERIES_R_PINS = ("out", "src")


def _signoff(step: str, ok: bool, detail: str, seconds: float, **extra):
    results.write("signoff", "gain_cell", step.replace(" ", "_"),
                  {"step": f"gain_cell {step}", "result": "pass" if ok else "FAIL",
                   "detail": detail, "seconds": round(seconds, 2), **extra})
    print(f"{step}: {'pass' if ok else 'FAIL'} {detail} ({seconds:.1f} s)")
    return ok


def _layout():
    gds = LAYOUT_DIR / f"{gc.CELL}.gds"
    if not gds.is_file():
        raise SystemExit(f"error: {gds} missing: run `make layout` (python -m onrung.flow layout) first")
    return gds


def layout():
    from onrung.layout.build import build_gds
    lay = build_gds(P, LAYOUT_DIR)
    w, h = lay.size_um
    return _signoff("layout", True, f"{w:.2f} x {h:.2f} um, GDS written", lay.seconds)


def drc():
    from onrung.signoff.drc import run_drc
    r = run_drc(_layout(), gc.CELL, LAYOUT_DIR / "drc")
    return _signoff("drc", r.clean, f"{r.count} violations" + (
        "" if r.clean else f" {r.per_rule}"), r.seconds)


def lvs():
    from onrung.signoff.lvs import run_lvs
    r = run_lvs(_layout(), LAYOUT_DIR / f"{gc.CELL}.cdl", gc.CELL, LAYOUT_DIR / "lvs")
    return _signoff("lvs", r.match, f"match {r.counts}" if r.match else
                    "MISMATCH: " + "; ".join(r.reasons[:4]), r.seconds)


def guard():
    from onrung.signoff.guard_ring import check_guard_ring
    r = check_guard_ring(_layout(), gc.CELL)
    return _signoff("guard ring", r.ok, f"OK {r.stats}" if r.ok else "; ".join(r.reasons), r.seconds)


def extract():
    from onrung.signoff.extract import extract as pex, resistance_report
    _layout()
    t0 = time.monotonic()
    rr = resistance_report(LAYOUT_DIR, gc.CELL, gc.PINS, PEX_DIR / "r")
    series = {p: rr[p]["effective_ohm"] for p in SERIES_R_PINS}
    r = pex(LAYOUT_DIR, gc.CELL, gc.PINS, PEX_DIR / "c", series_r=series)
    rs = ", ".join(f"{p} {v['effective_ohm']:.2f}" for p, v in rr.items() if isinstance(v, dict))
    # the drawn instances, as extracted, must be the schematic's (LVS compares merged devices only)
    want = sorted([(P.w_inst("cs"), P.ng)] * P.n_inst + [(P.w_inst("cg"), P.ng)] * P.n_inst)
    got = [tuple(x) for x in r.summary["device_sizes"]]
    if got != want:
        return _signoff("extraction", False, f"drawn instances (w um, ng) {got} != schematic {want}",
                        time.monotonic() - t0)
    return _signoff("extraction", True,
                    f"{r.summary['devices']} devices ({r.summary['fingers']} fingers), "
                    f"{r.summary['caps']} C, pin C fF {r.summary['c_total_fF']}; "
                    f"pin-to-devices R ohm: {rs}", time.monotonic() - t0, netlist=str(r.netlist))


def _bench_runs(view: str, netlist: str):
    from onrung.benches import gain_cell as bench
    t0 = time.monotonic()
    figs = bench.run_corners(P, netlist, SIM_DIR, view=view)
    dt = time.monotonic() - t0
    for corner, f in figs.items():
        results.write("gain_cell", view, corner, f, seconds=round(dt, 2))
        print(f"{view:10s} {corner}: " + ", ".join(f"{k} {v:.2f}" for k, v in f.items()))
    print(f"({dt:.1f} s)")
    return True


def sim():
    return _bench_runs("schematic", gc.spice_subckt(P))


def sim_extracted():
    net = PEX_DIR / "c" / f"{gc.CELL}_pex.spice"
    if not net.is_file():
        raise SystemExit(f"error: {net} missing: run `make extract` first")
    return _bench_runs("extracted", net.read_text())


def mc():
    from onrung.benches import gain_cell as bench
    t0 = time.monotonic()
    samples = bench.run_mc(P, gc.spice_subckt(P), SIM_DIR, n=MC_SAMPLES, seed0=MC_SEED)
    dt = time.monotonic() - t0
    results.write("gain_cell", "schematic", "mc_tt", samples, seconds=round(dt, 2))
    for k in ("id", "gm", "cin", "cout"):
        v = [s[k] for s in samples]
        mean = sum(v) / len(v)
        sd = (sum((x - mean) ** 2 for x in v) / (len(v) - 1)) ** 0.5
        print(f"mc {k}: mean {mean:.3f} sd {sd:.3f} min {min(v):.3f} max {max(v):.3f}")
    print(f"({dt:.1f} s, {len(samples)} samples)")
    return True


# ------------------------------------------------------------------ planted faults
def _fault(name: str):
    """Each planted fault must be caught by the check it targets."""
    from onrung.layout.build import build_gds
    t0 = time.monotonic()
    run = BUILD / "faults" / name
    if name == "mis_size":
        from onrung import spec
        from onrung.benches import gain_cell as bench
        faulty = gc.spice_subckt(P.with_(w_cs=P.w_cs / 2))     # cell drawn at half width
        r = bench.run_corners(P, faulty, run, corners=("tt",))["tt"]
        row = spec.load().row("gain_cell.gm")
        caught = not row.passes(r["gm"])
        detail = f"w_cs halved -> gm {r['gm']:.1f} mS vs {row.limit_text()}"
    elif name in ("short", "open"):
        from onrung.signoff.lvs import run_lvs
        lay = build_gds(P, run / "layout", faults={name})
        r = run_lvs(lay.gds, lay.cdl, lay.cell, run / "lvs")
        caught = not r.match
        detail = "LVS " + ("match (NOT caught)" if r.match else "mismatch: " + "; ".join(r.reasons[:2]))
    elif name == "spacing":
        from onrung.signoff.drc import run_drc
        lay = build_gds(P, run / "layout", faults={name})
        r = run_drc(lay.gds, lay.cell, run / "drc")
        caught = r.count > 0
        detail = f"DRC {r.count} violations {r.per_rule}"
    elif name == "no_ring":
        from onrung.signoff.guard_ring import check_guard_ring
        lay = build_gds(P, run / "layout", faults={name})
        r = check_guard_ring(lay.gds, lay.cell)
        caught = not r.ok
        detail = "guard check " + ("OK (NOT caught)" if r.ok else "fails: " + "; ".join(r.reasons[:2]))
    else:
        raise ValueError(f"unknown fault {name!r}; known: {', '.join(FAULTS)}")
    return _signoff(f"fault {name} caught", caught, detail, time.monotonic() - t0)


FAULTS = ("mis_size", "short", "open", "spacing", "no_ring")
STEPS = {"layout": layout, "drc": drc, "lvs": lvs, "guard": guard, "extract": extract,
         "sim": sim, "mc": mc, "sim-extracted": sim_extracted}


#: result files each step writes (removed before it runs, so a crash leaves no stale pass)
_WRITES = {"sim": [f"gain_cell/schematic/{c}" for c in ("tt", "ss", "ff")],
           "mc": ["gain_cell/schematic/mc_tt"],
           "sim-extracted": [f"gain_cell/extracted/{c}" for c in ("tt", "ss", "ff")]}


def _signoff_name(step: str) -> str | None:
    if step.startswith("fault-"):
        return f"fault {step[6:]} caught"
    return {"layout": "layout", "drc": "drc", "lvs": "lvs", "guard": "guard ring",
            "extract": "extraction"}.get(step)


def _forget(step: str) -> Path | None:
    """Remove what ``step`` wrote before; for a sign-off step leave a FAIL placeholder
    that only its own successful end overwrites (a crash is never read as a pass)."""
    name = _signoff_name(step)
    for rel in _WRITES.get(step, []):
        (results.ROOT / f"{rel}.json").unlink(missing_ok=True)
    if name is None:
        return None
    return results.write("signoff", "gain_cell", name.replace(" ", "_"),
                         {"step": f"gain_cell {name}", "result": "FAIL",
                          "detail": "did not finish (crashed or not run to its end)", "seconds": 0})


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or (len(argv) > 1 and argv[0] != "check"):
        print(__doc__)
        return 2
    step = argv[0]
    if step == "check":
        from onrung import checker
        return checker.main(argv[1:])
    fn = STEPS.get(step)
    if fn is None and step.startswith("fault-") and step[6:] in FAULTS:
        fn = lambda: _fault(step[6:])   # noqa: E731
    if fn is None:
        print(f"error: unknown step {step!r}\n{__doc__}", file=sys.stderr)
        return 2
    try:
        kit.require("ngspice", "magic", "klayout-python")
    except kit.NoKit as e:      # no kit here: say so, lose nothing, do not fail
        print(f"{step}: {e}")
        return 0
    placeholder = _forget(step)
    try:
        return 0 if fn() else 1
    except Exception as e:   # a crashed step is an error with its reason, never a pass
        traceback.print_exc()
        print(f"error: step {step} crashed: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
